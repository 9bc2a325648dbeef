# Gain and on-switch drain margin from the gain bench's waveforms
import os
import sys

sys.path.insert(0, os.getcwd())
from measure.waveform import db20, drain_margin, read_table, spice_number, tone  # noqa: E402

F_IF = 10e6
# The deck's own frf, used where a row sets none (the power row)
DECK_FRF = "2.44g"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    frf = spice_number(os.environ.get("SIGNOFF_FRF", DECK_FRF))
    names = ["ifd", "rf", "ifp_i", "ifn_i", "cs", "lop_g", "lon_g", "vdsat"]
    wave = read_table(os.path.join(folder, "gain.dat"), names)
    t = wave["time"]
    start, stop = t[0], t[0] + 100e-9

    if_amp = tone(t, wave["ifd"], F_IF, start, stop)
    rf_amp = tone(t, wave["rf"], frf, start, stop)
    print(f"if_mv = {1e3 * if_amp:.4f}")
    print(f"pin_mv = {1e3 * rf_amp:.4f}")
    print(f"gain_db = {db20(if_amp / rf_amp):.3f}")

    margin = drain_margin(wave["lop_g"], wave["lon_g"], wave["ifp_i"], wave["ifn_i"],
                          wave["cs"], wave["vdsat"])
    print(f"drain_margin_mv = {1e3 * margin:.1f}")


if __name__ == "__main__":
    main()
