# Gain boost over the reference cores, and the references' drain margins
import os
import sys

sys.path.insert(0, os.getcwd())
from model.measure import db20, drain_margin, read_table, tone  # noqa: E402

F_IF = 10e6
F_RF = 2.44e9  # the deck's frf


def main():
    folder = os.environ["SIGNOFF_DIR"]
    refs = ("r", "e")
    names = ["rf", "ifd", "ifd_r", "ifd_e"]
    for ref in refs:
        names += [f"ifp_i_{ref}", f"ifn_i_{ref}", f"cs_{ref}", f"lop_g_{ref}", f"lon_g_{ref}",
                  f"vdsat_{ref}"]
    wave = read_table(os.path.join(folder, "conv.dat"), names)
    t = wave["time"]
    start, stop = t[0], t[0] + 100e-9

    rf = tone(t, wave["rf"], F_RF, start, stop)
    gain = {key: db20(tone(t, wave[key], F_IF, start, stop) / rf) for key in ("ifd", "ifd_r", "ifd_e")}
    print(f"gain_db = {gain['ifd']:.3f}")
    print(f"ref_gain_db = {gain['ifd_r']:.3f}")
    print(f"ref_eq_gain_db = {gain['ifd_e']:.3f}")
    print(f"boost_db = {gain['ifd'] - gain['ifd_r']:.3f}")
    print(f"boost_eq_db = {gain['ifd'] - gain['ifd_e']:.3f}")

    for ref, label in zip(refs, ("ref", "ref_eq")):
        margin = drain_margin(wave[f"lop_g_{ref}"], wave[f"lon_g_{ref}"], wave[f"ifp_i_{ref}"],
                              wave[f"ifn_i_{ref}"], wave[f"cs_{ref}"], wave[f"vdsat_{ref}"])
        print(f"{label}_drain_margin_mv = {1e3 * margin:.1f}")


if __name__ == "__main__":
    main()
