import numpy as np
import pytest

from measure.waveform import MeasureError, drain_margin


def square_pair(n=400):
    high = (np.arange(n) // 50) % 2 == 0
    gate_p = np.where(high, 1.8, 1.2)
    gate_n = np.where(high, 1.2, 1.8)
    return high, gate_p, gate_n


def test_known_margin_on_the_conducting_switch():
    high, gate_p, gate_n = square_pair()
    source = np.full(high.size, 0.8)
    # the on side sits 0.6 V above cs, the off side only 0.1 V
    drain_p = np.where(high, 1.4, 0.9)
    drain_n = np.where(high, 0.9, 1.4)
    vdsat = np.full(high.size, 0.2)
    assert drain_margin(gate_p, gate_n, drain_p, drain_n, source, vdsat) == pytest.approx(0.4)


def test_worst_side_in_both_orders():
    high, gate_p, gate_n = square_pair()
    source = np.full(high.size, 0.8)
    vdsat = np.full(high.size, 0.2)
    low_p = drain_margin(gate_p, gate_n, np.where(high, 1.3, 1.7), np.where(high, 1.7, 1.5),
                         source, vdsat)
    low_n = drain_margin(gate_p, gate_n, np.where(high, 1.5, 1.7), np.where(high, 1.7, 1.3),
                         source, vdsat)
    assert low_p == pytest.approx(0.3)
    assert low_n == pytest.approx(0.3)
    assert drain_margin(gate_p, gate_n, np.where(high, 1.3, 1.7), np.where(high, 1.7, 1.6),
                        source, vdsat) == pytest.approx(0.3)
    assert drain_margin(gate_p, gate_n, np.where(high, 1.6, 1.7), np.where(high, 1.7, 1.3),
                        source, vdsat) == pytest.approx(0.3)


def test_negative_margin_keeps_its_sign():
    high, gate_p, gate_n = square_pair()
    source = np.full(high.size, 0.8)
    drain = np.full(high.size, 0.9)
    vdsat = np.full(high.size, 0.25)
    assert drain_margin(gate_p, gate_n, drain, drain, source, vdsat) == pytest.approx(-0.15)


def test_pair_never_steered_fails():
    gate = np.full(400, 1.5)
    flat = np.full(400, 1.0)
    with pytest.raises(MeasureError):
        drain_margin(gate, gate, flat, flat, flat, flat)


def test_missing_or_garbled_input_fails():
    high, gate_p, gate_n = square_pair()
    source = np.full(high.size, 0.8)
    with pytest.raises(MeasureError):
        drain_margin(gate_p, gate_n, source, source, source, [])
    garbled = source.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        drain_margin(gate_p, gate_n, garbled, source, source, source)
    with pytest.raises(MeasureError):
        drain_margin(gate_p, gate_n[:-1], source, source, source, source)
