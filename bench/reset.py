# Sequencer reset test in Icarus, with the count of unknown output samples
import os
import re
import sys

# Import the Icarus runner from the logic bench without leaving bytecode in bench/.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from logic import BenchError, run_icarus, summary  # noqa: E402

SOURCES = ["rtl/samrix_seq.sv", "bench/seq_reset_tb.sv"]
TOP = "seq_reset_tb"

# 20 power-up states, then a cut between the synchroniser edges and one in the
# middle of each of the seven phases, each with test_clk high and low
CASES = 20 + 2 * (1 + 7)


def main():
    log = run_icarus(SOURCES, TOP)
    unknowns = summary(log, "unknowns")
    cases = summary(log, "cases")
    samples = summary(log, "samples")
    if cases != CASES:
        raise BenchError(f"{cases} cases ran, expected {CASES}")
    if samples == 0:
        raise BenchError("no output was sampled")
    listed = re.search(r"^UNKNOWN ", log, re.MULTILINE) is not None
    if listed != (unknowns > 0):
        raise BenchError(f"unknown samples listed and a count of {unknowns} disagree")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"reset test did not run: {problem}")
        sys.exit(1)
