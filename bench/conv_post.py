# Gain boost over the reference cores, each mixer over its own RF pin
import os
import sys

sys.path.insert(0, os.getcwd())
from measure.waveform import MeasureError, db20, drain_margin, read_table, tone  # noqa: E402

F_IF = 10e6
F_RF = 2.44e9  # the deck's frf
WINDOW = 100e-9

# product, reference with the product's loads, reference at the product's forced drop
MIXERS = {"": ("rf", "ifd"), "_r": ("rf_r", "ifd_r"), "_e": ("rf_e", "ifd_e")}
REFERENCES = ("r", "e")


def columns():
    names = ["rf", "rf_r", "rf_e", "ifd", "ifd_r", "ifd_e"]
    for ref in REFERENCES:
        names += [f"ifp_i_{ref}", f"ifn_i_{ref}", f"cs_{ref}", f"lop_g_{ref}", f"lon_g_{ref}", f"vdsat_{ref}"]
    return names


def measure(path):
    wave = read_table(path, columns())
    t = wave["time"]
    start, stop = t[0], t[0] + WINDOW

    gain = {key: db20(tone(t, wave[out], F_IF, start, stop) / tone(t, wave[pin], F_RF, start, stop))
            for key, (pin, out) in MIXERS.items()}
    figures = {
        "gain_db": gain[""],
        "ref_gain_db": gain["_r"],
        "ref_eq_gain_db": gain["_e"],
        "boost_db": gain[""] - gain["_e"],
        "boost_same_load_db": gain[""] - gain["_r"],
    }
    for ref, label in zip(REFERENCES, ("ref", "ref_eq")):
        margin = drain_margin(wave[f"lop_g_{ref}"], wave[f"lon_g_{ref}"], wave[f"ifp_i_{ref}"],
                              wave[f"ifn_i_{ref}"], wave[f"cs_{ref}"], wave[f"vdsat_{ref}"])
        figures[f"{label}_drain_margin_mv"] = 1e3 * margin
    return figures


def main():
    try:
        figures = measure(os.path.join(os.environ["SIGNOFF_DIR"], "conv.dat"))
    except (KeyError, MeasureError) as error:
        raise SystemExit(f"conv_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
