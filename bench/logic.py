# Sequencer RTL bench in Icarus, with the failed-check count
import os
import re
import shutil
import subprocess
import sys

SOURCES = ["rtl/samrix_seq.sv", "bench/seq_tb.sv"]
TOP = "seq_tb"
CASES = 14

# vvp reports $error, $fatal and its own run-time faults with these words; none
# of the benches' own lines use them.
ALARMS = re.compile(r"error|fatal|sorry", re.IGNORECASE)


class BenchError(Exception):
    pass


def run_icarus(sources, top):
    """Compile and run one testbench in $SIGNOFF_DIR and return the vvp output."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or not os.path.isdir(run_dir):
        raise BenchError("SIGNOFF_DIR is not set to an existing folder")
    run_dir = os.path.abspath(run_dir)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")

    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"iverilog: {version[0] if version else 'no version line'}")

    # Compile
    image = os.path.join(run_dir, f"{top}.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + [os.path.abspath(s) for s in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    compile_log = compiled.stdout + compiled.stderr
    with open(os.path.join(run_dir, f"{top}_compile.log"), "w") as handle:
        handle.write(" ".join(compile_command) + "\n" + compile_log)
    for line in compile_log.splitlines():
        print(f"iverilog: {line}")
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}")
    if re.search(r"sorry", compile_log, re.IGNORECASE):
        raise BenchError("iverilog left a construct unsupported")
    if not os.path.isfile(image):
        raise BenchError("iverilog wrote no image")

    # Run
    # -n makes a $stop end the run instead of waiting for input.
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=run_dir)
    log = ran.stdout + ran.stderr
    with open(os.path.join(run_dir, f"{top}.log"), "w") as handle:
        handle.write(log)
    for line in log.splitlines():
        print(f"vvp: {line}")
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    alarms = [line for line in log.splitlines() if ALARMS.search(line)]
    if alarms:
        raise BenchError(f"vvp reported: {alarms[0]}")
    return log


def summary(log, name):
    """The one integer that the log prints as 'name = N'."""
    values = re.findall(rf"^{name} = (\S*)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line in the log, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def main():
    log = run_icarus(SOURCES, TOP)
    failures = summary(log, "failures")
    cases = summary(log, "cases")
    checks = summary(log, "checks")
    if cases != CASES:
        raise BenchError(f"{cases} cases ran, expected {CASES}")
    if checks == 0:
        raise BenchError("no checks ran")
    failed_lines = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if failed_lines != failures:
        raise BenchError(f"{failed_lines} FAIL lines against a count of {failures}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"logic bench did not run: {problem}")
        sys.exit(1)
