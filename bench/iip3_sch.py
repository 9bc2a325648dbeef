# IIP3 on the schematic core: the iip3 deck with the drawn core's extraction swapped for its schematic,
# and a step check
import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from measure.ngspice import run_batch  # noqa: E402

DECK = "bench/iip3.sp"
POST = "bench/iip3_post.py"
CORE = "samrix_core"
CORE_FILES = ["spice/samrix_gm.sp", "spice/samrix_swpair.sp", "spice/samrix_core.sp"]

# Wire loads of the schematic core, from the capacitance-only extraction of the
# drawn core at gmd and cs (89 fF and 24 fF at tt)
WIRES = ["Cw_gmd gmd vss 89f", "Cw_cs cs vss 24f"]

# Step check, run on the schematic core only: the lower level at phase 0 again
# with the largest step halved. A half-step run costs as much as two of the
# deck's runs, so only one is rerun, at the level where the IM3 is smallest
# against the integration error. The 180 degree run differs only in the sign of
# both tones, so its error is taken as the same size, and the post bounds the
# IM3's move by how far the phase 0 run's IM3 bins moved.
STEP_CHECK = """\
alterparam tone_dbm=-42
alterparam phase=0
reset
tran 2.5p 330n 130n 2.5p
let ifd = v(ifp) - v(ifn)
let emf = v(rf_s)
let isw = -l.xip.xind.l1#branch
linearize ifd emf isw
wrdata step_-42_0.dat ifd emf isw
"""

FAILURES = re.compile(r"\berror\b|aborted|doanalyses|without convergence|timestep too small"
                      r"|stepping failed|singular", re.IGNORECASE)


def fail(message):
    print(f"iip3_sch: {message}", file=sys.stderr)
    sys.exit(1)


def schematic_core():
    """The core's schematic, sub-blocks first, with its wire estimates."""
    lines = []
    for path in CORE_FILES:
        with open(path) as handle:
            lines += [line.rstrip("\n") for line in handle if not line.lower().startswith(".include")]
    end = f".ends {CORE}"
    if end not in lines:
        fail(f"no '{end}' in {CORE_FILES[-1]}")
    at = lines.index(end)
    return "\n".join(lines[:at] + ["* wire estimates"] + WIRES + lines[at:]) + "\n"


def without_core(netlist):
    """The configured cells less the core's own view (extracted or not)."""
    pattern = re.compile(rf"^\.subckt {CORE} .*?^\.ends {CORE}\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    text, count = pattern.subn("", netlist)
    if count != 1:
        fail(f"expected one {CORE} subcircuit in the configured netlist, found {count}")
    return text


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = without_core(handle.read()) + "\n* " + CORE + ", schematic\n" + schematic_core()
    with open(os.path.join(folder, "cells_sch.spice"), "w") as handle:
        handle.write(cells)

    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    if body.count(".endc") != 1:
        fail(f"expected one .endc in {DECK}")
    body = body.replace(".endc", STEP_CHECK + ".endc")
    deck = f"{title}\n.include {header}\n.include cells_sch.spice\n" + body.replace("$ROOT", root)
    with open(os.path.join(folder, "iip3_sch.sp"), "w") as handle:
        handle.write(deck)

    code, _, bad = run_batch(folder, "iip3_sch", FAILURES)
    if code != 0 or bad:
        fail(f"ngspice iip3_sch.sp failed (exit {code}): {bad[:3]}")

    sys.exit(subprocess.call([sys.executable, POST]))


if __name__ == "__main__":
    main()
