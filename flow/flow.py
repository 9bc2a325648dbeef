# Sequencer through the stock OpenROAD flow on sky130hd, read back for the flow rows
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
STAGES = "sky130hd/samrix_seq/base"
LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# OpenSTA reports a check with no path as 1e30, which must not pass as a slack.
NO_PATH = 1e29


class FlowError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def number(text, pattern, source, last=False):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches or (len(matches) > 1 and not last):
        raise FlowError(f"expected one match of '{pattern}' in {source}, found {len(matches)}")
    try:
        value = float(matches[-1])
    except ValueError:
        raise FlowError(f"cannot read '{matches[-1]}' in {source}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"'{matches[-1]}' in {source} is no figure")
    return value


def openroad(script, log, **files):
    environment = dict(os.environ, **{name: str(path) for name, path in files.items()})
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / script)]
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.MULTILINE):
        raise FlowError(f"openroad {script} failed, see {log}")

    # A constraint that did not apply leaves its paths untimed, so any warning fails the read.
    if re.search(r"^\[WARNING", result.stdout, re.MULTILINE):
        raise FlowError(f"openroad {script} warned, see {log}")
    return result.stdout


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc needs a writable TMPDIR for mkdtemp
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", str(work), "-f", f"{setting('FLOW_HOME')}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow stopped with exit {status}, see {log}")


def main():
    work = Path(setting("SIGNOFF_DIR")).resolve() / "orfs"
    libs = Path(setting("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    start = time.monotonic()
    run_flow(work)

    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    results = work / "results" / STAGES
    final = {
        "FINAL_ODB": existing(results / "6_final.odb"),
        "FINAL_SDC": existing(results / "6_final.sdc"),
        "FINAL_SPEF": existing(results / "6_final.spef"),
    }

    # Routing DRC, antenna and unrouted nets
    drc_report = existing(reports / "5_route_drc.rpt")
    drc = sum(1 for line in drc_report.read_text().splitlines() if "violation type:" in line)
    route_log = existing(logs / "5_2_route.log")
    antenna = int(number(route_log.read_text(), r"^\[INFO ANT-0002\] Found (\S+) net violations\.",
                         route_log, last=True))
    layout = openroad("unrouted.tcl", work / "unrouted.log", FINAL_ODB=final["FINAL_ODB"])
    unrouted = int(number(layout, r"^unrouted_nets = (\S+)$", "unrouted.tcl"))
    cells = int(number(layout, r"^cells = (\S+)$", "unrouted.tcl"))

    # Slack at each corner, one session each
    slacks = {}
    for corner, lib in LIBS.items():
        text = openroad("corner_slack.tcl", work / f"slack_{corner}.log",
                        CORNER_LIB=existing(libs / lib), **final)
        setup = number(text, r"^setup_slack = (\S+)$", f"slack_{corner}.log")
        hold = number(text, r"^hold_slack = (\S+)$", f"slack_{corner}.log")
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
        slacks[corner] = min(setup, hold)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {cells} cells without fill and taps; DRC {drc}, antenna {antenna}, unrouted {unrouted}")
    print(f"# {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"violations = {drc + antenna + unrouted}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
