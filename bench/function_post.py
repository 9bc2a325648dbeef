# Gain, switch current and supply power of the function bench, from its window
import os
import sys

sys.path.insert(0, os.getcwd())
from measure.waveform import MeasureError, db20, read_table, spice_number, tone  # noqa: E402

F_IF = 10e6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    frf = spice_number(os.environ.get("SIGNOFF_FRF", "2.44g"))
    wave = read_table(os.path.join(folder, "function.dat"), ["vdd", "ifd", "rf", "isw", "idd"])
    t = wave["time"]
    start, stop = t[0], t[0] + 1 / F_IF

    # The supply must have reached its final value before the window.
    supply = wave["vdd"]
    if supply.max() - supply.min() > 1e-3:
        raise MeasureError(f"the supply moves by {supply.max() - supply.min():.3f} V in the window")

    if_amp = tone(t, wave["ifd"], F_IF, start, stop)
    rf_amp = tone(t, wave["rf"], frf, start, stop)
    print(f"if_mv = {1e3 * if_amp:.4f}")
    print(f"pin_mv = {1e3 * rf_amp:.4f}")
    print(f"gain_db = {db20(if_amp / rf_amp):.3f}")

    inside = (t >= start) & (t < stop)
    print(f"isw_ma = {-1e3 * wave['isw'][inside].mean():.3f}")
    print(f"power_mw = {-1e3 * (wave['idd'][inside] * supply[inside]).mean():.2f}")


if __name__ == "__main__":
    main()
