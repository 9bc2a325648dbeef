import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import conv_post  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

STEP = 5e-12
START = 30e-9


def write_conv(path, pins=(4.0e-3, 4.4e-3, 4.2e-3), ifs=(40e-3, 10e-3, 5e-3), margin=(0.3, 0.1)):
    """Product, same-load reference and scaled reference, each with its own pin amplitude."""
    t = START + np.arange(int(round(100e-9 / STEP)) + 1) * STEP
    w = 2 * math.pi * t
    columns = [pin * np.sin(w * conv_post.F_RF) for pin in pins]
    columns += [out * np.cos(w * conv_post.F_IF) for out in ifs]
    gates = 0.5 * np.sign(np.sin(w * 2.43e9))
    for drain_margin in margin:
        # ifp_i, ifn_i, cs, lop_g, lon_g, vdsat: the on switch has vds 0.5 V, vdsat 0.5 - margin
        columns += [np.full(t.size, 1.2), np.full(t.size, 1.2), np.full(t.size, 0.7),
                    1.4 + gates, 1.4 - gates, np.full(t.size, 0.5 - drain_margin)]
    path.write_text("".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in zip(t, *columns)))


# Known answer: 40 mV over 4 mV is 20 dB, 10 mV over 4.4 mV 7.131 dB, 5 mV over 4.2 mV 1.514 dB.
# Dividing every IF by the product's 4 mV pin would read 8.0 and 1.9 dB for the references.

def test_each_gain_over_its_own_pin(tmp_path):
    write_conv(tmp_path / "conv.dat")
    figures = conv_post.measure(tmp_path / "conv.dat")
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["ref_gain_db"] == pytest.approx(20 * math.log10(10 / 4.4), abs=1e-3)
    assert figures["ref_eq_gain_db"] == pytest.approx(20 * math.log10(5 / 4.2), abs=1e-3)
    assert figures["boost_db"] == pytest.approx(20 - 20 * math.log10(5 / 4.2), abs=1e-3)
    assert figures["boost_same_load_db"] == pytest.approx(20 - 20 * math.log10(10 / 4.4), abs=1e-3)
    assert figures["ref_drain_margin_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["ref_eq_drain_margin_mv"] == pytest.approx(100.0, abs=0.1)


def test_references_in_both_orders(tmp_path):
    write_conv(tmp_path / "conv.dat", ifs=(40e-3, 5e-3, 10e-3), pins=(4.0e-3, 4.2e-3, 4.4e-3))
    figures = conv_post.measure(tmp_path / "conv.dat")
    assert figures["boost_db"] == pytest.approx(20 - 20 * math.log10(10 / 4.4), abs=1e-3)
    assert figures["boost_same_load_db"] == pytest.approx(20 - 20 * math.log10(5 / 4.2), abs=1e-3)


def test_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        conv_post.measure(tmp_path / "conv.dat")
    path = tmp_path / "conv.dat"
    write_conv(path)
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError):
        conv_post.measure(path)
