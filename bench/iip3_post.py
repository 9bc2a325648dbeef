# Two-tone IIP3 from the iip3 bench's waveforms
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.measure import MeasureError, db20, dbm_available, iip3, read_table, tone, worst  # noqa: E402

F_LO = 2.43e9
F_TONES = (F_LO + 10e6, F_LO + 15e6)
WINDOW = 200e-9
NAMES = ["ifd", "emf", "isw"]
LEVEL_FILES = ("iip3_low.dat", "iip3_high.dat")

# IF frequencies of each side: fundamental, then its neighbouring IM3
SIDES = {"lower": (10e6, 5e6), "upper": (15e6, 20e6)}

# The two tones must leave the source equal, and their summed RF current must
# stay this far below the mean switch current, or the IM3 is clipping.
TONE_BALANCE_DB = 0.1
CLIP_MARGIN_DB = 10.0


def read_level(path):
    wave = read_table(path, NAMES)
    t = wave["time"]
    start, stop = t[0], t[0] + WINDOW

    emf = [tone(t, wave["emf"], freq, start, stop) for freq in F_TONES]
    if abs(db20(emf[0] / emf[1])) > TONE_BALANCE_DB:
        raise MeasureError(f"{path}: tone EMFs {emf[0]:.4g} V and {emf[1]:.4g} V differ")

    # RF current in the inductor against its mean, in the same window as tone()
    inside = t < stop - 1e-7 * WINDOW
    isw_mean = float(np.mean(wave["isw"][inside]))
    if isw_mean <= 0:
        raise MeasureError(f"{path}: mean switch current {isw_mean:.4g} A is not positive")
    isw_peak = sum(tone(t, wave["isw"], freq, start, stop) for freq in F_TONES)

    return {
        "pin_dbm": dbm_available(emf[0]),
        "fund": {side: tone(t, wave["ifd"], pair[0], start, stop) for side, pair in SIDES.items()},
        "im3": {side: tone(t, wave["ifd"], pair[1], start, stop) for side, pair in SIDES.items()},
        "clip_margin_db": db20(isw_mean / isw_peak),
    }


def sides_iip3(levels):
    """IIP3 of each side and the worse side's name."""
    results = {}
    for side in SIDES:
        # one side at a time, so both IM3 entries are that side's own
        per_side = [
            {"pin_dbm": level["pin_dbm"], "fund": level["fund"][side],
             "im3_lo": level["im3"][side], "im3_hi": level["im3"][side]}
            for level in levels
        ]
        results[side] = iip3(per_side)
    name, _ = worst({side: result["iip3_dbm"] for side, result in results.items()}, "min")
    return name, results


def measure(folder):
    levels = [read_level(os.path.join(folder, name)) for name in LEVEL_FILES]
    upper = max(levels, key=lambda level: level["pin_dbm"])
    if upper["clip_margin_db"] < CLIP_MARGIN_DB:
        raise MeasureError(
            f"upper level {upper['pin_dbm']:.2f} dBm is only {upper['clip_margin_db']:.2f} dB below clipping"
        )

    side, results = sides_iip3(levels)
    figures = {
        "iip3_dbm": results[side]["iip3_dbm"],
        "im3_slope": results[side]["im3_slope"],
        "fund_slope": results[side]["fund_slope"],
        "tone_dbm": upper["pin_dbm"],
        "clip_margin_db": upper["clip_margin_db"],
    }
    for name, result in results.items():
        figures[f"iip3_{name}_dbm"] = result["iip3_dbm"]
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def main():
    try:
        report(measure(os.environ["SIGNOFF_DIR"]))
    except (KeyError, MeasureError) as error:
        raise SystemExit(f"iip3_post: {error}")


if __name__ == "__main__":
    main()
