# Two-tone IIP3 from the iip3 bench's waveforms
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.measure import MeasureError, db20, dbm_available, iip3, read_table, tone, worst  # noqa: E402

F_LO = 2.43e9
F_TONES = (F_LO + 10e6, F_LO + 15e6)
WINDOW = 200e-9
NAMES = ["ifd", "emf", "isw"]

# Each level is run with the first tone at 0 and at 180 degrees (iip3_LEVEL_0.dat
# and iip3_LEVEL_180.dat). Products odd in the first tone flip with it, so the
# half difference keeps them and the half sum keeps the even ones.
PHASES = ("0", "180")
SIDES = {
    "lower": {"fund": ("odd", 10e6), "im3": ("even", 5e6)},
    "upper": {"fund": ("even", 15e6), "im3": ("odd", 20e6)},
}

# The source must hold exactly the two tones, equal, and the flip must be a clean
# sign change. Their summed RF current must stay this far below the mean switch
# current, or the IM3 is clipping.
TONE_BALANCE_DB = 0.1
FLIP_RESIDUE = 1e-3
CLIP_MARGIN_DB = 10.0


def read_level(path_0, path_180):
    waves = [read_table(path, NAMES) for path in (path_0, path_180)]
    t = waves[0]["time"]
    if t.size != waves[1]["time"].size or np.max(np.abs(t - waves[1]["time"])) > 1e-3 * (t[1] - t[0]):
        raise MeasureError(f"{path_0} and {path_180} are not on one time grid")
    start, stop = t[0], t[0] + WINDOW

    def amplitude(y, freq):
        return tone(t, y, freq, start, stop)

    # source checks
    inside = t < stop - 1e-7 * WINDOW
    emf = [amplitude(waves[0]["emf"], freq) for freq in F_TONES]
    power = float(np.mean(waves[0]["emf"][inside] ** 2))
    if abs(10 * np.log10((emf[0] ** 2 + emf[1] ** 2) / 2 / power)) > TONE_BALANCE_DB:
        raise MeasureError(f"{path_0}: the source is not two tones at {F_TONES[0]:g} and {F_TONES[1]:g} Hz")
    if abs(db20(emf[0] / emf[1])) > TONE_BALANCE_DB:
        raise MeasureError(f"{path_0}: tone EMFs {emf[0]:.4g} V and {emf[1]:.4g} V differ")
    flipped = amplitude(waves[0]["emf"] + waves[1]["emf"], F_TONES[0])
    kept = amplitude(waves[0]["emf"] - waves[1]["emf"], F_TONES[1])
    if max(flipped / emf[0], kept / emf[1]) > FLIP_RESIDUE:
        raise MeasureError(f"{path_180} is not {path_0} with the first tone inverted")

    # RF current in the inductor against its mean
    margins = []
    for wave in waves:
        mean = float(np.mean(wave["isw"][inside]))
        if mean <= 0:
            raise MeasureError(f"mean switch current {mean:.4g} A is not positive")
        margins.append(db20(mean / sum(amplitude(wave["isw"], freq) for freq in F_TONES)))

    parts = {
        "even": (waves[0]["ifd"] + waves[1]["ifd"]) / 2,
        "odd": (waves[0]["ifd"] - waves[1]["ifd"]) / 2,
    }
    level = {"pin_dbm": dbm_available(emf[0]), "clip_margin_db": min(margins)}
    for side, products in SIDES.items():
        level[side] = {name: amplitude(parts[part], freq) for name, (part, freq) in products.items()}
    return level


def find_levels(folder):
    pattern = os.path.join(folder, f"iip3_*_{PHASES[0]}.dat")
    firsts = sorted(glob.glob(pattern))
    if len(firsts) != 2:
        raise MeasureError(f"expected two levels matching {pattern}, found {len(firsts)}")
    suffix = f"_{PHASES[0]}.dat"
    return [(path, path[: -len(suffix)] + f"_{PHASES[1]}.dat") for path in firsts]


def sides_iip3(levels):
    """IIP3 of each side, and the name of the worse side."""
    results = {}
    for side in SIDES:
        # one side at a time, so both IM3 entries are that side's own
        per_side = [
            {"pin_dbm": level["pin_dbm"], "fund": level[side]["fund"],
             "im3_lo": level[side]["im3"], "im3_hi": level[side]["im3"]}
            for level in levels
        ]
        results[side] = iip3(per_side)
    name, _ = worst({side: result["iip3_dbm"] for side, result in results.items()}, "min")
    return name, results


def measure(folder):
    levels = [read_level(*pair) for pair in find_levels(folder)]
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
        figures[f"im3_slope_{name}"] = result["im3_slope"]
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
