# Two-tone IIP3 from the iip3 bench's waveforms
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.waveform import (  # noqa: E402
    MeasureError, db20, dbm_available, iip3_bounded, phasor, read_table, tone, worst)

F_LO = 2.43e9
F_TONES = (F_LO + 10e6, F_LO + 15e6)
WINDOW = 200e-9
NAMES = ["ifd", "emf", "isw"]

# Each level is run with both tones at 0 and at 180 degrees (iip3_LEVEL_0.dat
# and iip3_LEVEL_180.dat). Products of odd order flip with them, so the half
# difference keeps the fundamentals and IM3 and drops everything of even order,
# the settling of the bias loops included.
PHASES = ("0", "180")
SIDES = {
    "lower": {"fund": 10e6, "im3": 5e6},
    "upper": {"fund": 15e6, "im3": 20e6},
}

# The source must hold exactly the two tones, equal, and the flip must be a clean
# sign change. Their summed RF current must stay this far below the mean switch
# current, or the IM3 is clipping.
TONE_BALANCE_DB = 0.1
FLIP_RESIDUE = 1e-3
CLIP_MARGIN_DB = 10.0

# The step check reruns the lower level at phase 0 with the largest step halved
# (step_LEVEL_0.dat).
STEP_PATTERN = "step_*_0.dat"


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
    residues = [amplitude(waves[0]["emf"] + waves[1]["emf"], freq) / size for freq, size in zip(F_TONES, emf)]
    if max(residues) > FLIP_RESIDUE:
        raise MeasureError(f"{path_180} is not {path_0} with both tones inverted")

    # RF current in the inductor against its mean
    margins = []
    for wave in waves:
        mean = float(np.mean(wave["isw"][inside]))
        if mean <= 0:
            raise MeasureError(f"mean switch current {mean:.4g} A is not positive")
        margins.append(db20(mean / sum(amplitude(wave["isw"], freq) for freq in F_TONES)))

    odd = (waves[0]["ifd"] - waves[1]["ifd"]) / 2
    level = {"pin_dbm": dbm_available(emf[0]), "clip_margin_db": min(margins)}
    for side, products in SIDES.items():
        level[side] = {name: amplitude(odd, freq) for name, freq in products.items()}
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
        results[side] = iip3_bounded(per_side)
    name, _ = worst({side: result["iip3_dbm"] for side, result in results.items()}, "min")
    return name, results


def find_step(folder, lower_first):
    paths = glob.glob(os.path.join(folder, STEP_PATTERN))
    if len(paths) != 1:
        raise MeasureError(f"expected one step-check run matching {STEP_PATTERN}, found {len(paths)}")
    level = os.path.basename(lower_first)[len("iip3_"):]
    if os.path.basename(paths[0]) != "step_" + level:
        raise MeasureError(f"{paths[0]} is not a rerun of the lower level {lower_first}")
    return paths[0]


def step_moves(coarse_path, fine_path, level):
    """Each side's IM3 move when the largest step is halved, as 20 log10(1 + |delta| / IM3).

    The phase 0 run's IM3 bin moved by |delta|. The 180 degree run's error is
    taken as the same size, so the separated IM3 moved by at most |delta|.
    """
    coarse, fine = (read_table(path, NAMES) for path in (coarse_path, fine_path))
    start = coarse["time"][0]
    if abs(fine["time"][0] - start) > 1e-3 * (coarse["time"][1] - coarse["time"][0]):
        raise MeasureError(f"{fine_path} starts at {fine['time'][0]:g} s, not {start:g} s")
    stop = start + WINDOW
    if not fine["time"][1] - fine["time"][0] < 0.75 * (coarse["time"][1] - coarse["time"][0]):
        raise MeasureError(f"{fine_path} is not on a finer grid than {coarse_path}")

    # Both runs are read on the coarse grid, so that what they share (a settling
    # tail, say) leaks into the bins alike and only the integration error differs.
    t = coarse["time"]
    fine = {name: np.interp(t, fine["time"], fine[name]) for name in NAMES}

    def bin_of(wave, name, freq):
        return phasor(t, wave[name], freq, start, stop)

    for freq in F_TONES:
        reference = bin_of(coarse, "emf", freq)
        if abs(bin_of(fine, "emf", freq) - reference) > FLIP_RESIDUE * abs(reference):
            raise MeasureError(f"{fine_path} does not have the source of {coarse_path}")

    moves = {}
    for side, products in SIDES.items():
        freq = products["im3"]
        ratio = abs(bin_of(fine, "ifd", freq) - bin_of(coarse, "ifd", freq)) / level[side]["im3"]
        moves[side] = db20(1 + ratio)
    return moves


def measure(folder, step=True):
    pairs = find_levels(folder)
    levels = [read_level(*pair) for pair in pairs]
    (lower_pair, lower), (_, upper) = sorted(zip(pairs, levels), key=lambda item: item[1]["pin_dbm"])
    if upper["clip_margin_db"] < CLIP_MARGIN_DB:
        raise MeasureError(
            f"upper level {upper['pin_dbm']:.2f} dBm is only {upper['clip_margin_db']:.2f} dB below clipping"
        )

    side, results = sides_iip3(levels)
    moves = step_moves(lower_pair[0], find_step(folder, lower_pair[0]), lower) if step else {}
    figures = {
        "iip3_dbm": results[side]["iip3_dbm"],
        "im3_slope": results[side]["im3_slope"],
        "fund_slope": results[side]["fund_slope"],
        "im3_cubic": float(results[side]["cubic"]),
        "iip3_low_level_dbm": results[side]["iip3_low_dbm"],
        "iip3_high_level_dbm": results[side]["iip3_high_dbm"],
        "tone_dbm": upper["pin_dbm"],
        "clip_margin_db": upper["clip_margin_db"],
    }
    if step:
        figures["im3_step_db"] = max(moves.values())
    for name, result in results.items():
        figures[f"iip3_{name}_dbm"] = result["iip3_dbm"]
        figures[f"im3_slope_{name}"] = result["im3_slope"]
        if step:
            figures[f"im3_step_{name}_db"] = moves[name]
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


def main():
    try:
        # The extracted core's bench runs without the step check, which the
        # schematic core's bench makes (--no-step).
        report(measure(os.environ["SIGNOFF_DIR"], step="--no-step" not in sys.argv[1:]))
    except (KeyError, MeasureError) as error:
        raise SystemExit(f"iip3_post: {error}")


if __name__ == "__main__":
    main()
