# Gain and on-switch drain margin from the gain bench's waveforms
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model.measure import db20, read_table, spice_number, tone  # noqa: E402

F_IF = 10e6
STEERED_V = 0.3


def main():
    folder = os.environ["SIGNOFF_DIR"]
    frf = spice_number(os.environ["SIGNOFF_FRF"])
    names = ["ifd", "rf", "ifp_i", "ifn_i", "cs", "lop_g", "lon_g", "vdsat"]
    wave = read_table(os.path.join(folder, "gain.dat"), names)
    t = wave["time"]
    start, stop = t[0], t[0] + 100e-9

    if_amp = tone(t, wave["ifd"], F_IF, start, stop)
    rf_amp = tone(t, wave["rf"], frf, start, stop)
    print(f"if_mv = {1e3 * if_amp:.4f}")
    print(f"pin_mv = {1e3 * rf_amp:.4f}")
    print(f"gain_db = {db20(if_amp / rf_amp):.3f}")

    # Drain margin of whichever switch has the higher gate, while the pair is steered
    on_p = wave["lop_g"] > wave["lon_g"]
    vds = np.where(on_p, wave["ifp_i"], wave["ifn_i"]) - wave["cs"]
    steered = abs(wave["lop_g"] - wave["lon_g"]) > STEERED_V
    if steered.sum() < 100:
        raise SystemExit("gain_post: the LO never steers the pair fully")
    margin = (vds - wave["vdsat"])[steered].min()
    print(f"drain_margin_mv = {1e3 * margin:.1f}")


if __name__ == "__main__":
    main()
