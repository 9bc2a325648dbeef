import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ngspice import run_batch  # noqa: E402

DIVIDER = """divider
V1 a 0 3
R1 a b 2k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_clean_run_has_its_print_and_no_failure(tmp_path):
    (tmp_path / "div.sp").write_text(DIVIDER)
    code, lines, bad = run_batch(str(tmp_path), "div")
    assert code == 0 and bad == []
    values = [float(m.group(1)) for m in (re.search(r"v\(b\)\s*=\s*(\S+)", line) for line in lines) if m]
    assert values and abs(values[0] - 1.0) < 1e-9
    assert (tmp_path / "div.log").read_text().splitlines() == lines


def test_unknown_model_is_reported(tmp_path):
    (tmp_path / "bad.sp").write_text(DIVIDER.replace("R2 b 0 1k", "M1 b b 0 0 nokit_nfet W=1 L=1"))
    code, _, bad = run_batch(str(tmp_path), "bad")
    assert code != 0 or bad


def test_own_pattern_is_used(tmp_path):
    (tmp_path / "div.sp").write_text(DIVIDER)
    _, _, bad = run_batch(str(tmp_path), "div", re.compile(r"v\(b\)"))
    assert bad and all("v(b)" in line for line in bad)
