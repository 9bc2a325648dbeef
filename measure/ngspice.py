# Helpers for the command benches that run ngspice themselves
import os
import re
import subprocess

# ngspice's words for a run that went wrong
FAILURES = re.compile(r"\berror\b|aborted|doanalyses|without convergence|timestep too small|transient op"
                      r"|stepping failed|singular", re.IGNORECASE)


def run_batch(folder, name, failures=FAILURES):
    """Run ngspice in batch on name.sp in folder, its output in name.log. Returns the exit code, the
    log's lines and the lines among them that match failures."""
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        lines = handle.read().splitlines()
    return code, lines, [line.strip() for line in lines if failures.search(line)]
