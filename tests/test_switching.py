import math

import numpy as np
import pytest

from measure.switching import period_average, probe_admittance, steering_table
from measure.waveform import MeasureError

F_LO = 1e9
PERIODS = 10
STEPS = 1000  # samples per LO period


def sweep(split_of, points=401, gms=0.01, c2=100e-15):
    vdg = np.linspace(-1.0, 1.0, points)
    split = split_of(vdg)
    return vdg, split, np.full(points, gms), np.full(points, c2), split


def gate(amplitude):
    t = np.arange(PERIODS * STEPS) / (STEPS * F_LO)
    return t, amplitude * np.sin(2 * np.pi * F_LO * t)


def hard(vdg):
    return np.clip(0.5 + vdg / 0.002, 0.0, 1.0)


def linear(vdg):
    return 0.5 + vdg / 2


def average(table, amplitude):
    t, vdg = gate(amplitude)
    return period_average(t, vdg, F_LO, 0.0, PERIODS / F_LO, table)


def test_hard_switching_fundamental_is_four_over_pi():
    result = average(steering_table(*sweep(hard)), 0.8)
    assert result["a1"] == pytest.approx(4 / math.pi, rel=5e-3)
    assert result["mean_m2"] == pytest.approx(1.0, rel=5e-3)
    assert result["gms"] == pytest.approx(0.01, rel=1e-9)
    assert result["c2"] == pytest.approx(100e-15, rel=1e-9)


def test_linear_steering_follows_the_gate():
    # m = 0.9 sin: a1 = 0.9, mean of m^2 = 0.405 (a factor of 2 in either shows)
    result = average(steering_table(*sweep(linear)), 0.9)
    assert result["a1"] == pytest.approx(0.9, rel=1e-6)
    assert result["mean_m2"] == pytest.approx(0.405, rel=1e-6)


def test_conductance_weights_the_steering():
    # g = 10 mS (1 + 0.5 vdg^2) over a hard switch: the mean is 10 mS (1 + 0.25 A^2)
    vdg, share, _, c2, split = sweep(hard)
    g = 0.01 * (1 + 0.5 * vdg**2)
    result = average(steering_table(vdg, share, g, c2, split), 0.8)
    assert result["gms"] == pytest.approx(0.01 * (1 + 0.25 * 0.64), rel=1e-3)


def test_sweep_order_does_not_matter():
    columns = sweep(hard)
    forward = average(steering_table(*columns), 0.8)
    backward = average(steering_table(*(column[::-1] for column in columns)), 0.8)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_unequal_columns_in_both_orders():
    # a switch that conducts more on one side: the larger g on either side moves the mean alike
    vdg, share, _, c2, split = sweep(hard)
    left = average(steering_table(vdg, share, np.where(vdg < 0, 0.02, 0.01), c2, split), 0.8)
    right = average(steering_table(vdg, share, np.where(vdg < 0, 0.01, 0.02), c2, split), 0.8)
    assert left["gms"] == pytest.approx(0.015, rel=2e-3)
    assert right["gms"] == pytest.approx(0.015, rel=2e-3)
    # the odd part of m is still the square wave's: a1 = 4 / pi either way
    assert left["a1"] == pytest.approx(4 / math.pi, rel=3e-3)
    assert right["a1"] == pytest.approx(4 / math.pi, rel=3e-3)


@pytest.mark.parametrize("column, value", [(0, np.nan), (3, np.inf), (4, np.nan)])
def test_garbled_sweep_fails(column, value):
    columns = [np.array(c, dtype=float) for c in sweep(hard)]
    columns[column][7] = value
    with pytest.raises(MeasureError):
        steering_table(*columns)


def test_short_uneven_or_repeated_sweep_fails():
    columns = sweep(hard)
    with pytest.raises(MeasureError):
        steering_table(*(c[:4] for c in columns))
    with pytest.raises(MeasureError):
        steering_table(columns[0][:-1], *columns[1:])
    vdg = columns[0].copy()
    vdg[10] = vdg[9]
    with pytest.raises(MeasureError, match="repeats"):
        steering_table(vdg, *columns[1:])


def test_sweep_that_does_not_steer_fails():
    with pytest.raises(MeasureError, match="share"):
        steering_table(*sweep(lambda vdg: 0.25 + vdg / 8))


def test_swing_beyond_the_sweep_or_too_small_fails():
    table = steering_table(*sweep(hard))
    with pytest.raises(MeasureError, match="beyond"):
        average(table, 1.2)
    with pytest.raises(MeasureError, match="steers"):
        average(steering_table(*sweep(linear)), 0.5)


def test_missing_column_fails():
    table = steering_table(*sweep(hard))
    del table["split"]
    with pytest.raises(MeasureError, match="split"):
        average(table, 0.8)


def test_probe_admittance_known_answers():
    f = 2.44e9
    t = np.arange(100 * 64) / (64 * f)
    current = 50e-6 * np.sin(2 * np.pi * f * t)
    # 15 mS: V = I / G
    assert probe_admittance(t, current / 0.015, 50e-6, f, 0.0, 100 / f) == pytest.approx(0.015, rel=1e-9)
    # 50 fF: I = C dV/dt, so V = -I0 cos / (w C) and Y = +j w C
    omega = 2 * np.pi * f
    v = -50e-6 * np.cos(omega * t) / (omega * 50e-15)
    assert probe_admittance(t, v, 50e-6, f, 0.0, 100 / f) == pytest.approx(1j * omega * 50e-15, rel=1e-9)


def test_probe_admittance_fails_on_a_still_node_or_no_probe():
    f = 2.44e9
    t = np.arange(100 * 64) / (64 * f)
    with pytest.raises(MeasureError, match="does not move"):
        probe_admittance(t, np.zeros_like(t), 50e-6, f, 0.0, 100 / f)
    with pytest.raises(MeasureError, match="amplitude"):
        probe_admittance(t, np.sin(2 * np.pi * f * t), 0.0, f, 0.0, 100 / f)
    with pytest.raises(MeasureError):
        probe_admittance(t[:-10], np.sin(2 * np.pi * f * t), 50e-6, f, 0.0, 100 / f)
