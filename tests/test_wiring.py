import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import wiring  # noqa: E402

# One device of each path, with the extraction's habit of swapping drain and source
CORE = """\
* samrix_core, extracted by Magic
.subckt samrix_core rf gmd cs lop_g lon_g ifp_i ifn_i vbn vbp bleed_off vdd vss
X1 vdd xgm_gp gmd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.4
X2 vss xgm_gn gmd vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.4
X3 ifp_i lop_g cs vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X4 vdd mid_p vss sky130_fd_pr__res_high_po_5p73 l=1.86
X5 vdd mid_n vss sky130_fd_pr__res_high_po_5p73 l=1.86
X6 mid_p ifp_i vss sky130_fd_pr__res_high_po_5p73 l=1.86
X7 bleed_on bleed_off vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
.ends samrix_core
"""
OTHER = ".subckt samrix_bias vbn vbcml vbsf bleed_off vdd vss\nX9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.4\n.ends samrix_bias\n"


@pytest.fixture
def paths(monkeypatch):
    values = {"mn1_source": 0.11, "mp1_source": 0.22, "mn1_drain": 0.33, "mp1_drain": 0.44, "cs": 0.55,
              "load_vdd": 0.66}
    monkeypatch.setattr(wiring, "PATHS", values)
    return values


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "R")}


def test_each_path_gets_its_resistor(paths):
    text, seen = wiring.with_wiring(OTHER + CORE)
    lines = lines_of(text)
    assert seen == {"mn1_source": 1, "mp1_source": 1, "mn1_drain": 1, "mp1_drain": 1, "cs": 1, "load_vdd": 2}
    assert lines["X1"][1:5] == ["vdd_w_mp1_source", "xgm_gp", "gmd_w_mp1_drain", "vdd"]
    assert lines["X2"][1:5] == ["vss_w_mn1_source", "xgm_gn", "gmd_w_mn1_drain", "vss"]
    assert lines["X3"][1:5] == ["ifp_i", "lop_g", "cs_w_cs", "vss"]
    assert lines["X4"][1:4] == ["vdd_w_load0", "mid_p", "vss"]
    assert lines["X5"][1:4] == ["vdd_w_load1", "mid_n", "vss"]
    assert lines["Rw_mn1_source"][1:] == ["vss_w_mn1_source", "vss", "0.11"]
    assert lines["Rw_mp1_source"][1:] == ["vdd_w_mp1_source", "vdd", "0.22"]
    assert lines["Rw_mn1_drain"][1:] == ["gmd_w_mn1_drain", "gmd", "0.33"]
    assert lines["Rw_mp1_drain"][1:] == ["gmd_w_mp1_drain", "gmd", "0.44"]
    assert lines["Rw_cs"][1:] == ["cs_w_cs", "cs", "0.55"]
    assert lines["Rw_load0"][1:] == ["vdd_w_load0", "vdd", "0.66"]


def test_other_cells_and_logic_untouched(paths):
    text, _ = wiring.with_wiring(OTHER + CORE)
    lines = lines_of(text)
    assert lines["X9"][1:5] == ["vbn", "vbn", "vss", "vss"]
    assert lines["X7"][1:5] == ["bleed_on", "bleed_off", "vss", "vss"]
    assert lines["X6"][1:4] == ["mid_p", "ifp_i", "vss"]


def test_missing_core_fails(paths):
    with pytest.raises(SystemExit):
        wiring.with_wiring(OTHER)


def test_missing_path_fails(paths):
    without_switch = "\n".join(line for line in CORE.splitlines() if not line.startswith("X3")) + "\n"
    with pytest.raises(SystemExit):
        wiring.with_wiring(without_switch)
