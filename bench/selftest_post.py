# Self-test words and forced node levels from the selftest bench's waveforms
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure.waveform import (  # noqa: E402
    MeasureError,
    decode_word,
    read_table,
    rising_edges,
    strobe_drops,
    strobe_margins,
    word_pass,
    word_raw_ok,
)

# (figure, node, strobe): each step's forced node where it meets the low window, and the off nodes
LEVELS = [
    ("drop1", "ifp", 1), ("off1", "ifn", 2),
    ("drop2", "ifn", 4), ("off2", "ifp", 5),
    ("drop3", "ifp", 7), ("off3", "ifn", 7),
]


def read_run(wave, start, stop, clock, vdd):
    """Word and strobe drops of the run whose test_en rose at start."""
    t = wave["time"]
    half = vdd / 2
    rises = rising_edges(t, wave["test_sdo"], half)
    rises = rises[(rises > start) & (rises < stop)]

    # The tester samples on the falling edge of test_clk, half a bit after the
    # rising edge that loaded the word.
    bits = None
    if rises.size:
        loads = clock[clock <= rises[0]]
        if loads.size == 0:
            raise MeasureError("test_sdo rose before the first test_clk edge")
        stop = loads[-1]
        bits = decode_word(t, wave["test_sdo"], stop, np.median(np.diff(clock)), vdd)

    strobes = rising_edges(t, wave["comp_clk"], half)
    strobes = strobes[(strobes > start) & (strobes < stop)]
    return bits, strobe_drops(t, wave["ifp_i"], wave["ifn_i"], strobes, vdd)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    names = ["vdd", "test_en", "test_clk", "test_sdo", "comp_clk", "bleed_off", "ifp_i", "ifn_i",
             "vwin_hi", "vwin_lo"]
    wave = read_table(os.path.join(folder, "selftest.dat"), names)
    t = wave["time"]
    vdd = float(np.median(wave["vdd"]))
    half = vdd / 2

    # Tester schedule
    # The selftest deck runs once. The restart deck cuts its first run in step 3
    # and reads the run that follows.
    enables = rising_edges(t, wave["test_en"], half)
    cuts = rising_edges(t, -wave["test_en"], -half)
    clock = rising_edges(t, wave["test_clk"], half)
    if clock.size < 50:
        raise MeasureError(f"only {clock.size} test_clk edges")
    if enables.size == 1 and cuts.size == 0:
        runs = {"first": read_run(wave, enables[0], t[-1], clock, vdd)}
    elif enables.size == 2 and cuts.size == 1:
        bleed_at_cut = np.interp(cuts[0], t, wave["bleed_off"])
        if bleed_at_cut < half:
            raise MeasureError(f"bleed_off is {bleed_at_cut:.2f} V where the first run is cut, not in step 3")
        runs = {"restart": read_run(wave, enables[1], t[-1], clock, vdd)}
    else:
        raise MeasureError(f"test_en rose {enables.size} and fell {cuts.size} times, "
                           "expected one run, or one cut run and a restart")

    # Words
    passed = {}
    for label, (bits, _) in runs.items():
        if bits is None:
            print(f"{label} run: no word on test_sdo")
            passed[label] = 0
        else:
            print(f"{label} word: {' '.join(str(bit) for bit in bits)}")
            print(f"{label} raw bits: {' '.join(str(bit) for bit in bits[2:10])}")
            passed[label] = int(word_pass(bits) and word_raw_ok(bits))
        print(f"pass_{label} = {passed[label]}")
    print(f"pass = {int(all(passed.values()))}")

    # Node levels as drops below vdd, and their distance from the windows
    window_high = vdd - float(np.median(wave["vwin_hi"]))
    window_low = vdd - float(np.median(wave["vwin_lo"]))
    least = []
    for label, (_, drops) in runs.items():
        prefix = "" if label == "first" else "restart_"
        for name, node, strobe in LEVELS:
            print(f"{prefix}{name}_mv = {1e3 * drops[node][strobe]:.1f}")
        margins = strobe_margins(drops, window_high, window_low)
        strobe = int(np.argmin(margins))
        print(f"{label} run: least window margin at strobe {strobe + 1} of 8")
        least.append(margins[strobe])
    print(f"window_margin_mv = {1e3 * min(least):.1f}")


if __name__ == "__main__":
    main()
