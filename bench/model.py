# Model gain and noise from this corner's block parameters, against the transistors' own transients
import math
import os
import re
import subprocess
import sys
import time
from itertools import takewhile

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import noise  # noqa: E402
from measure.ngspice import FAILURES  # noqa: E402
from measure.switching import period_average, probe_admittance, steering_table  # noqa: E402
from measure.waveform import MeasureError, db20, read_table, tone, worst  # noqa: E402
from model import mixer  # noqa: E402

F_IF = 10e6
BAND = (2.40e9, 2.44e9, 2.48e9)
RF_SWEEP = (2.2e9, 2.7e9, 51)
IF_SWEEP = (1e6, 1e9, 20)
LO_MID_BELOW_VDD = 0.45
# dense through the crossing, coarse where one switch is fully on
STEER = np.concatenate([np.linspace(-0.6e-3, -0.2e-3, 6), np.linspace(-0.18e-3, 0.18e-3, 37),
                        np.linspace(0.2e-3, 0.6e-3, 6)])
EMF = 5e-3
# small against the 134 uA that the RF leaves in the inductor at 5 mV EMF and tt
PROBE = 50e-6
GAMMA = 1.0

COMMON = """\
.include {header}
.include {netlist}
.include {top}
.include {root}/bench/harness.inc

Xip rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win comp_clk comp_out vdd 0
+ {cell}
"""

PARAMS = """\
Samrix model parameters: transconductance, node admittances, inductor, load and followers
{common}
* RF from 50 ohm, LO inputs held at the LO mid level
Vrf rf_s 0 dc 0 ac 0
Rrf rf_s rf 50
Vlop lop_s 0 {{vdd-{lo_mid}}}
Vlon lon_s 0 {{vdd-{lo_mid}}}

* port probes
* The inductor is a 1 H feed here, so gmd and cs keep their bias and are apart at the RF.
* Each port is held at AC ground, or driven, through 1 F.
Vg gmd_a 0 dc 0 ac 0
Cg gmd_a xip.gmd 1
Vc cs_a 0 dc 0 ac 0
Cc cs_a xip.cs 1
Iif xip.ifn_i xip.ifp_i dc 0 ac 0

* the inductor alone
Vind ind_a 0 dc 0 ac 1
Xind_alone ind_a 0 samrix_ind

* steering probe, open but in the sweep
Isteer xip.lon_g xip.lop_g dc 0

.control
set wr_singlescale

* one switch on
alter vfp dc = {vdd}
alter vfn dc = 0
op

* transconductance from the pin, and the pin over the EMF
alter @vrf[acmag] = 1
ac lin {rf_points} {rf_start} {rf_stop}
let isc_re = real(i(vg))
let isc_im = imag(i(vg))
let hin_re = real(v(rf))
let hin_im = imag(v(rf))
let zind_re = real(-1 / i(vind))
let zind_im = imag(-1 / i(vind))
wrdata gm.dat isc_re isc_im hin_re hin_im zind_re zind_im

* admittance at gmd
alter @vrf[acmag] = 0
alter @vg[acmag] = 1
ac lin {rf_points} {rf_start} {rf_stop}
let y1_re = real(-i(vg))
let y1_im = imag(-i(vg))
let hrev_re = real(v(rf))
let hrev_im = imag(v(rf))
wrdata gmd.dat y1_re y1_im hrev_re hrev_im

* admittance at cs, switch on
alter @vg[acmag] = 0
alter @vc[acmag] = 1
ac lin {rf_points} {rf_start} {rf_stop}
let y2_re = real(-i(vc))
let y2_im = imag(-i(vc))
wrdata cs_on.dat y2_re y2_im

* load and followers at the IF, with the network as it is there
* At the IF the inductor is close to a short, so the feed becomes 10 nH and both ports float.
alter @vc[acmag] = 0
alter cg = 1e-18
alter cc = 1e-18
alter l.xip.lfeed = 10n
alter @iif[acmag] = 1
ac dec {if_points} {if_start} {if_stop}
let zd = v(xip.ifp_i) - v(xip.ifn_i)
let asf = (v(ifp) - v(ifn)) / zd
let zd_re = real(zd)
let zd_im = imag(zd)
let asf_re = real(asf)
let asf_im = imag(asf)
wrdata load.dat zd_re zd_im asf_re asf_im
alter @iif[acmag] = 0
alter cg = 1
alter cc = 1
alter l.xip.lfeed = 1

* steering sweep with the LO path passing, admittance at cs at each point
alter vfp dc = 0
alter vfn dc = 0
alter @vc[acmag] = 1
foreach steer {steer}
  alter isteer dc = $steer
  op
  let vdg = v(xip.lop_g) - v(xip.lon_g)
  let drop_p = v(vdd) - v(xip.ifp_i)
  let drop_n = v(vdd) - v(xip.ifn_i)
  let share = drop_p / (drop_p + drop_n)
  echo "steer_dc $&vdg $&share"
  ac lin 1 {f_mid} {f_mid}
  let y2 = -i(vc)
  let g2 = real(y2)
  let b2 = imag(y2)
  let split = real(v(xip.ifp_i) / (v(xip.ifp_i) + v(xip.ifn_i)))
  echo "steer_ac $&g2 $&b2 $&split"
end
echo "params done"
.endc
.end
"""

TRAN = """\
Samrix model bench: conversion gain at {frf_ghz} GHz from a short transient
{common}
.param frf={frf}
.param flo={{frf - {f_if}}}
.param tlo={{1/flo}}

* RF from 50 ohm
Vrf rf_s 0 SIN(0 {emf} {{frf}})
Rrf rf_s rf 50

.include {root}/bench/lo.inc

* KLU solves these transients about a quarter faster than the default sparse solver.
.options klu

.control
save v(rf) v(ifp) v(ifn) v(xip.lop_g) v(xip.lon_g) l.xip.xind.l1#branch
tran 10p 130n 30n 10p
let ifd = v(ifp) - v(ifn)
let vdg = v(xip.lop_g) - v(xip.lon_g)
let isw = -l.xip.xind.l1#branch
linearize ifd v(rf) vdg isw
set wr_singlescale
wrdata {name}.dat ifd v(rf) vdg isw
echo "{name} done"
.endc
.end
"""


PROBE_DECK = """\
Samrix model bench: admittance at cs with the LO running, {frf_ghz} GHz
{common}
.param frf={frf}
.param flo={{frf - {f_if}}}
.param tlo={{1/flo}}

* RF source off, a small current at cs, the inductor in place
Vrf rf_s 0 0
Rrf rf_s rf 50
Iprobe 0 xip.cs SIN(0 {probe} {{frf}})

.include {root}/bench/lo.inc

.options klu

.control
save v(xip.cs) v(xip.lop_g) v(xip.lon_g) v(ifp) v(ifn) l.xip.xind.l1#branch
tran 10p 130n 30n 10p
let vdg = v(xip.lop_g) - v(xip.lon_g)
let ifd = v(ifp) - v(ifn)
* the inductor's current into cs (ngspice counts it from gmd through L1 towards cs)
let ind = l.xip.xind.l1#branch
linearize v(xip.cs) vdg ifd ind
set wr_singlescale
wrdata probe.dat v(xip.cs) vdg ifd ind
echo "probe done"
.endc
.end
"""


def feed_top(root, folder):
    """The analog top with the inductor replaced by a 1 H feed, as samrix_feed."""
    with open(os.path.join(root, "spice", "samrix.sp")) as handle:
        text = handle.read()
    edits = [(r"^\.include samrix_ind\.sp$", f".include {root}/spice/samrix_ind.sp"),
             (r"^\.subckt samrix ", ".subckt samrix_feed "),
             (r"^Xind gmd cs samrix_ind$", "Lfeed gmd cs 1"),
             (r"^\.ends samrix$", ".ends samrix_feed")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"spice/samrix.sp: expected one line matching {pattern}, found {count}")
    path = os.path.join(folder, "samrix_feed.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(folder, name):
    # stderr has its own file, because its notes would land inside the buffered echo lines
    log = open(os.path.join(folder, name + ".log"), "w")
    err = open(os.path.join(folder, name + ".err"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=err), (log, err)


def failures(text):
    """Lines that report a failure. A stepping method that fails is no failure where a later
    method of the same operating point completes (ngspice tries dynamic gmin, true gmin and
    source stepping in turn)."""
    lines = text.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if not FAILURES.search(line):
            continue
        if "stepping failed" in line and any("stepping completed" in later for later in
                                             takewhile(lambda x: "stepping failed" in x or "Note:" in x,
                                                       lines[index + 1:])):
            continue
        bad.append(line.strip())
    return bad


def finish(folder, name, run):
    process, files = run
    code = process.wait()
    for handle in files:
        handle.close()
    texts = []
    for suffix in (".log", ".err"):
        with open(os.path.join(folder, name + suffix)) as handle:
            texts.append(handle.read())
    bad = [line for text in texts for line in failures(text)]
    if code != 0 or bad or f"{name} done" not in texts[0]:
        raise MeasureError(f"ngspice {name}.sp failed (exit {code}): {bad[:3]}")
    return texts[0]


def complex_columns(path, names):
    """Complex vectors from a wrdata file of real and imaginary column pairs."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(path, columns)
    values = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    values["freq"] = table["time"]
    return values


def at(values, freq, f):
    index = int(np.argmin(abs(freq - f)))
    if abs(freq[index] - f) > 1e-6 * f:
        raise MeasureError(f"no sweep point at {f:g} Hz")
    return values[index]


def steering_sweep(log):
    dc = re.findall(r"^steer_dc (\S+) (\S+)\s*$", log, re.MULTILINE)
    ac = re.findall(r"^steer_ac (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
    if len(dc) != STEER.size or len(ac) != STEER.size:
        raise MeasureError(f"{len(dc)} and {len(ac)} steering points in the log, expected {STEER.size}")
    try:
        rows = [tuple(float(value) for value in first + second) for first, second in zip(dc, ac)]
    except ValueError as error:
        raise MeasureError(f"steering sweep: {error}")
    return tuple(np.array([row[i] for row in rows]) for i in range(5))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    root = os.getcwd()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    f_mid = BAND[1]

    # decks
    feed = feed_top(root, folder)
    decks = {"params": PARAMS.format(
        common=COMMON.format(header=header, netlist=netlist, top=feed, cell="samrix_feed", root=root),
        lo_mid=LO_MID_BELOW_VDD, vdd=vdd, rf_points=RF_SWEEP[2], rf_start=RF_SWEEP[0], rf_stop=RF_SWEEP[1],
        if_points=IF_SWEEP[2], if_start=IF_SWEEP[0], if_stop=IF_SWEEP[1], f_mid=f_mid,
        steer=" ".join(f"{value:.6g}" for value in STEER))}
    common = COMMON.format(header=header, netlist=netlist, top=f"{root}/spice/samrix.sp", cell="samrix", root=root)
    for f in BAND:
        name = f"tran_{f / 1e6:.0f}"
        decks[name] = TRAN.format(common=common, name=name, frf=f, frf_ghz=f"{f / 1e9:.2f}", f_if=F_IF, emf=EMF,
                                  root=root)
    decks["probe"] = PROBE_DECK.format(common=common,
                                       frf=f_mid, frf_ghz=f"{f_mid / 1e9:.2f}", f_if=F_IF, probe=PROBE, root=root)
    for name, text in decks.items():
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(text)

    # two runs at a time, the longest first
    queue = list(decks)
    running = {}
    logs = {}
    try:
        while queue or running:
            while queue and len(running) < 2:
                name = queue.pop(0)
                running[name] = ngspice(folder, name)
            done = [name for name, (process, _) in running.items() if process.poll() is not None]
            if not done:
                time.sleep(0.2)
            for name in done:
                logs[name] = finish(folder, name, running.pop(name))
    finally:
        for process, _ in running.values():
            if process.poll() is None:
                process.kill()

    # parameters at the RF
    rf = complex_columns(os.path.join(folder, "gm.dat"), ["isc", "hin", "zind"])
    rf["gm"] = rf["isc"] / rf["hin"]
    gmd = complex_columns(os.path.join(folder, "gmd.dat"), ["y1", "hrev"])
    cs_on = complex_columns(os.path.join(folder, "cs_on.dat"), ["y2"])
    load = complex_columns(os.path.join(folder, "load.dat"), ["zd", "asf"])
    freq = rf["freq"]
    omega = 2 * math.pi * freq
    inductor_r = rf["zind"].real
    inductor_l = rf["zind"].imag / omega
    c1 = gmd["y1"].imag / omega
    g1 = gmd["y1"].real

    # steering and the running switches
    vdg, share, g2, b2, split = steering_sweep(logs["params"])
    table = steering_table(vdg, share, g2, b2 / (2 * math.pi * f_mid), split)
    low, high = noise.steering_window(table["vdg"], table["share"])

    # the switches' admittance at cs with the LO running
    # (the probe's current and the inductor's, over the voltage at cs), and the IF per volt at cs,
    # which is (a1 / 4) gms |Z_diff| |A_sf| of eq. (1)
    wave = read_table(os.path.join(folder, "probe.dat"), ["cs", "vdg", "ifd", "ind"])
    window = (wave["time"][0], wave["time"][0] + 100e-9)
    y2 = probe_admittance(wave["time"], wave["cs"], PROBE, f_mid, *window, other=wave["ind"])
    if y2.real <= 0 or y2.imag <= 0:
        raise MeasureError(f"the admittance at cs, {y2:.4g} S, is not a conductance with a capacitance")
    z_diff, a_sf = at(load["zd"], load["freq"], F_IF), at(load["asf"], load["freq"], F_IF)
    per_volt = tone(wave["time"], wave["ifd"], F_IF, *window) / tone(wave["time"], wave["cs"], f_mid, *window)
    a1_running = 4 * per_volt / (y2.real * abs(z_diff) * abs(a_sf))

    base = {"gamma": GAMMA, "temperature": kelvin, "Rs": 50.0, "f_if": F_IF,
            "Z_diff": z_diff, "A_sf": a_sf}
    points = {}
    for f in BAND:
        name = f"tran_{f / 1e6:.0f}"
        wave = read_table(os.path.join(folder, name + ".dat"), ["ifd", "rf", "vdg", "isw"])
        t = wave["time"]
        start, stop = t[0], t[0] + 100e-9
        f_lo = f - F_IF
        switching = period_average(t, wave["vdg"], f_lo, start, stop, table)
        inside = (t >= start) & (t < stop)
        p = dict(base, f_rf=f, gm=at(rf["gm"], freq, f), H_in=at(rf["hin"], freq, f), H_rev=at(gmd["hrev"], freq, f),
                 g1=float(at(g1, freq, f)), C1=float(at(c1, freq, f)), C2=y2.imag / (2 * math.pi * f_mid),
                 L=float(at(inductor_l, freq, f)), r=float(at(inductor_r, freq, f)),
                 gms=y2.real, a1=a1_running,
                 # the sweep's fold, mean(m^2) / (a1 / 2)^2, kept with the running a1
                 mean_m2=switching["mean_m2"] * (a1_running / switching["a1"]) ** 2,
                 I=float(np.mean(wave["isw"][inside])), delta_V=high - low,
                 slope=noise.gate_slope(t, wave["vdg"], low, high))
        transistor = db20(tone(t, wave["ifd"], F_IF, start, stop) / tone(t, wave["rf"], f, start, stop))
        points[f] = (p, mixer.gain_db(p, f), transistor, switching)

    # figures
    errors = {}
    for f, (p, model_db, transistor_db, _) in points.items():
        tag = f"{f / 1e6:.0f}"
        print(f"model_db_{tag} = {model_db:.3f}")
        print(f"tran_db_{tag} = {transistor_db:.3f}")
        errors[tag] = abs(model_db - transistor_db)
    _, largest = worst(errors, "max")
    print(f"gain_error_db = {largest:.3f}")

    p_mid = points[f_mid][0]
    print(f"nf_model_db = {mixer.nf_ssb(p_mid):.3f}")
    print(f"gm_ms = {1e3 * abs(p_mid['gm']):.3f}")
    print(f"g1_ms = {1e3 * p_mid['g1']:.3f}")
    print(f"c1_ff = {1e15 * p_mid['C1']:.1f}")
    print(f"c2_ff = {1e15 * p_mid['C2']:.1f}")
    print(f"l_nh = {1e9 * p_mid['L']:.3f}")
    print(f"r_ohm = {p_mid['r']:.2f}")
    print(f"gms_on_ms = {1e3 * at(cs_on['y2'], freq, f_mid).real:.3f}")
    print(f"gms_ms = {1e3 * p_mid['gms']:.3f}")
    print(f"gms_sweep_ms = {1e3 * points[f_mid][3]['gms']:.3f}")
    print(f"c2_sweep_ff = {1e15 * points[f_mid][3]['c2']:.1f}")
    print(f"a1 = {p_mid['a1']:.4f}")
    print(f"a1_sweep = {points[f_mid][3]['a1']:.4f}")
    print(f"zdiff_ohm = {abs(p_mid['Z_diff']):.1f}")
    print(f"a_sf = {abs(p_mid['A_sf']):.4f}")
    print(f"isw_ma = {1e3 * p_mid['I']:.3f}")
    transfer = mixer.current_transfer(2 * math.pi * f_mid, p_mid["gms"], p_mid["L"], p_mid["r"],
                                      p_mid["C1"], p_mid["C2"], p_mid["g1"])
    print(f"transfer = {abs(transfer):.3f}")
    v_pin = mixer.pin_voltage(p_mid["H_in"], p_mid["H_rev"], p_mid["gm"],
                              mixer.drain_voltage(2 * math.pi * f_mid, p_mid["gms"], p_mid["L"], p_mid["r"],
                                                  p_mid["C1"], p_mid["C2"], p_mid["g1"]))
    print(f"pin_sag = {abs(v_pin / p_mid['H_in']):.3f}")

    # curves for the datasheet
    with open(os.path.join(folder, "model_gain.csv"), "w") as handle:
        handle.write("f_rf_hz,model_db\n")
        for index, f in enumerate(freq):
            p = dict(p_mid, gm=rf["gm"][index], H_in=rf["hin"][index], H_rev=gmd["hrev"][index],
                     g1=float(g1[index]), C1=float(c1[index]),
                     L=float(inductor_l[index]), r=float(inductor_r[index]))
            handle.write(f"{f:.6g},{mixer.gain_db(p, f):.4f}\n")
    with open(os.path.join(folder, "model_nf.csv"), "w") as handle:
        handle.write("f_if_hz,nf_db,if_response_db\n")
        f_lo = f_mid - F_IF
        for f_if, zd, asf in zip(load["freq"], load["zd"], load["asf"]):
            f_rf = f_lo + f_if
            if f_rf > freq[-1] or f_if > 200e6:
                continue
            index = int(np.argmin(abs(freq - f_rf)))
            p = dict(p_mid, f_rf=f_rf, f_if=f_if, Z_diff=zd, A_sf=asf, gm=rf["gm"][index], H_in=rf["hin"][index],
                     H_rev=gmd["hrev"][index],
                     g1=float(g1[index]), C1=float(c1[index]), L=float(inductor_l[index]), r=float(inductor_r[index]))
            handle.write(f"{f_if:.6g},{mixer.nf_ssb(p):.4f},{db20(abs(zd * asf)):.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, mixer.ModelError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
