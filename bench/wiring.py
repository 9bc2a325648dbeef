# Gain and operating point with the drawn core's wiring resistance put back into its extraction
import os
import re
import subprocess
import sys

sys.path.insert(0, os.getcwd())
from measure.ngspice import run_batch  # noqa: E402

CORE = "samrix_core"
DECKS = [("gain", "bench/gain.sp", "bench/gain_post.py"), ("oppoint", "bench/oppoint.sp", None)]

# Path resistances in ohms, calculated by hand from the drawing (design notes, wiring
# for the core's currents). Each is put in series between the devices of its path and
# the net that the rest of the core sees.
PATHS = {
    "mn1_source": 0.135,
    "mp1_source": 0.112,
    "mn1_drain": 0.49,
    "mp1_drain": 0.40,
    "cs": 0.45,
    # VDD contact, series joint and IF end of the larger of the two loads, lumped at its VDD end
    "load_vdd": 3.35,
}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
MODEL = re.compile(r"^sky130_fd_pr__")


def fail(message):
    print(f"wiring: {message}", file=sys.stderr)
    sys.exit(1)


def device(line):
    """Instance name, its pins, the model and the parameters of one extracted device line."""
    tokens = line.split()
    at = next((k for k, token in enumerate(tokens) if MODEL.match(token)), None)
    if at is None:
        return None
    params = dict(token.split("=", 1) for token in tokens[at + 1:] if "=" in token)
    return tokens[0], tokens[1:at], tokens[at], params


def path_of(pins, model, params):
    """Which path a device's pin lies on, as (pin index, path name, net), or None."""
    length = float(params.get("l", 0))
    if model == "sky130_fd_pr__nfet_01v8" and abs(length - 0.4) < 1e-6:
        nets = {"vss": "mn1_source", "gmd": "mn1_drain"}
    elif model == "sky130_fd_pr__pfet_01v8" and abs(length - 0.4) < 1e-6:
        nets = {"vdd": "mp1_source", "gmd": "mp1_drain"}
    elif model == "sky130_fd_pr__nfet_01v8_lvt":
        nets = {"cs": "cs"}
    elif model == "sky130_fd_pr__res_high_po_5p73":
        nets = {"vdd": "load_vdd"}
    else:
        return []
    # drain and source only (resistor: both ends); the body stays on its rail
    ends = (0, 1) if model.startswith("sky130_fd_pr__res") else (0, 2)
    return [(index, nets[pins[index]], pins[index]) for index in ends if pins[index] in nets]


def with_wiring(netlist):
    """The netlist with each path's devices moved onto a node of their own behind its resistance."""
    pattern = re.compile(rf"(^\.subckt {CORE} .*?$)(.*?)(^\.ends {CORE}\s*$)", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    match = pattern.search(netlist)
    if not match:
        fail(f"no {CORE} subcircuit in the configured netlist")
    lines = match.group(2).split("\n")
    added, seen, net_of = [], {name: 0 for name in PATHS}, {}
    loads = 0
    for k, line in enumerate(lines):
        parsed = device(line) if line.startswith("X") else None
        if not parsed:
            continue
        name, pins, model, params = parsed
        for index, path, net in path_of(pins, model, params):
            if path == "load_vdd":
                # every load segment at VDD has its own contact
                node = f"{net}_w_load{loads}"
                added.append(f"Rw_load{loads} {node} {net} {PATHS[path]}")
                loads += 1
            else:
                node = f"{net}_w_{path}"
            pins[index] = node
            seen[path] += 1
            net_of[path] = net
        lines[k] = " ".join([name] + pins + [model] + [f"{key}={value}" for key, value in params.items()])
    for path, count in seen.items():
        if count == 0:
            fail(f"no device found on the {path} path")
        if path != "load_vdd":
            added.append(f"Rw_{path} {net_of[path]}_w_{path} {net_of[path]} {PATHS[path]}")
    if loads != 2:
        fail(f"expected two load segments at vdd, found {loads}")
    body = "\n".join(lines + ["* wiring resistance, by hand"] + added + [""])
    return netlist[:match.start(2)] + body + netlist[match.end(2):], seen


def run(folder, header, root, name, deck, post):
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    text = f"{title}\n.include {header}\n.include cells_wiring.spice\n" + body.replace("$ROOT", root)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    code, log, bad = run_batch(folder, name)
    if code != 0 or bad:
        fail(f"ngspice {name}.sp failed (exit {code}): {bad[:3]}")
    printed = log
    if post:
        result = subprocess.run([sys.executable, os.path.join(root, post)], capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": folder})
        if result.returncode != 0:
            fail(f"{post} failed: {result.stderr.strip()[-300:]}")
        printed = log + result.stdout.splitlines()
    figures = {}
    for line in printed:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if not figures:
        fail(f"{name}.sp printed no figure")
    return figures


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells, seen = with_wiring(handle.read())
    with open(os.path.join(folder, "cells_wiring.spice"), "w") as handle:
        handle.write(cells)
    print("devices moved: " + ", ".join(f"{path} {count}" for path, count in seen.items()))
    for name, deck, post in DECKS:
        figures = run(folder, os.environ["SIGNOFF_HEADER"], root, name, deck, post)
        for key, value in figures.items():
            print(f"{name}_{key} = {value}")


if __name__ == "__main__":
    main()
