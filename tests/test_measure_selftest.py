import numpy as np
import pytest

from measure.waveform import MeasureError, rising_edges, strobe_drops, strobe_margins

VDD = 1.8


# rising_edges

def test_edges_of_a_sine():
    freq = 10e6
    t = np.linspace(0, 3 / freq, 30001)
    v = np.sin(2 * np.pi * freq * t)
    edges = rising_edges(t, v, 0.5)
    expected = (np.arange(3) + 1 / 12) / freq
    assert np.allclose(edges, expected, rtol=0, atol=1e-12)


def test_edges_skip_falling_crossings():
    t = np.arange(7) * 1e-9
    v = np.array([0, 2, 0, 0, 2, 2, 0])
    assert np.allclose(rising_edges(t, v, 1.0), [0.5e-9, 3.5e-9])


def test_edges_interpolate_between_samples():
    t = np.array([0, 1e-9, 2e-9])
    v = np.array([0.0, 0.0, 1.8])
    assert rising_edges(t, v, 0.45)[0] == pytest.approx(1.25e-9)
    assert rising_edges(t, v, 1.35)[0] == pytest.approx(1.75e-9)


def test_edges_none():
    t = np.arange(5) * 1e-9
    assert rising_edges(t, np.zeros(5), 0.9).size == 0
    assert rising_edges(t, np.full(5, VDD), 0.9).size == 0


@pytest.mark.parametrize("t, v, level", [
    ([], [], 0.9),
    ([0, 1, 2], [0, 1], 0.9),
    ([0, 2, 1], [0, 1, 2], 0.9),
    ([0, 1, 2], [0, np.nan, 2], 0.9),
    ([0, 1, 2], [0, 1, 2], "half"),
])
def test_edges_reject_bad_input(t, v, level):
    with pytest.raises(MeasureError):
        rising_edges(t, v, level)


# strobe_drops, strobe_margins

def selftest_run(levels):
    """Eight strobes at 10..80 ns, each with its own (ifp, ifn) pair held around it."""
    t = np.arange(0, 90.5, 0.5) * 1e-9
    ifp = np.full(t.size, VDD)
    ifn = np.full(t.size, VDD)
    for index, (p, n) in enumerate(levels):
        near = np.abs(t - (index + 1) * 10e-9) < 4e-9
        ifp[near] = p
        ifn[near] = n
    strobes = (np.arange(8) + 1) * 10e-9
    return t, ifp, ifn, strobes


GOOD_LEVELS = [
    (1.10, 1.79), (1.06, 1.79), (1.08, 1.78),
    (1.78, 1.00), (1.79, 0.96), (1.77, 0.98),
    (0.50, 1.20), (0.46, 1.24),
]


def test_drops_known_answer():
    drops = strobe_drops(*selftest_run(GOOD_LEVELS), VDD)
    assert np.allclose(drops["ifp"], [0.70, 0.74, 0.72, 0.02, 0.01, 0.03, 1.30, 1.34])
    assert np.allclose(drops["ifn"], [0.01, 0.01, 0.02, 0.80, 0.84, 0.82, 0.60, 0.56])


def test_drops_scale_with_supply():
    t, ifp, ifn, strobes = selftest_run(GOOD_LEVELS)
    drops = strobe_drops(t, ifp + 0.9, ifn + 0.9, strobes, 2 * VDD)
    assert drops["ifp"][0] == pytest.approx(0.70 + 0.9)


@pytest.mark.parametrize("count", [1, 7, 9])
def test_drops_need_eight_strobes(count):
    t, ifp, ifn, _ = selftest_run(GOOD_LEVELS)
    with pytest.raises(MeasureError, match="8 strobes"):
        strobe_drops(t, ifp, ifn, (np.arange(count) + 1) * 10e-9, VDD)


def test_drops_reject_strobes_outside_or_unordered():
    t, ifp, ifn, strobes = selftest_run(GOOD_LEVELS)
    with pytest.raises(MeasureError, match="outside"):
        strobe_drops(t, ifp, ifn, strobes + 20e-9, VDD)
    with pytest.raises(MeasureError, match="order"):
        strobe_drops(t, ifp, ifn, strobes[::-1], VDD)


def test_drops_reject_bad_waves():
    t, ifp, ifn, strobes = selftest_run(GOOD_LEVELS)
    with pytest.raises(MeasureError):
        strobe_drops(t, ifp[:-1], ifn, strobes, VDD)
    with pytest.raises(MeasureError):
        strobe_drops(t, ifp, ifn, strobes, 0)
    ifn[3] = np.nan
    with pytest.raises(MeasureError):
        strobe_drops(t, ifp, ifn, strobes, VDD)


def test_margins_known_answer():
    drops = strobe_drops(*selftest_run(GOOD_LEVELS), VDD)
    margins = strobe_margins(drops, 0.25, 0.98)
    expected = [0.45, 0.24, 0.23, 0.55, 0.14, 0.22, 1.05, 0.36]
    assert np.allclose(margins, expected)


def test_margins_go_negative_on_the_wrong_side():
    levels = list(GOOD_LEVELS)
    levels[1] = (0.70, 1.79)   # step 1 forced node below the low window
    levels[7] = (0.90, 1.24)   # step 3 forced node above it
    drops = strobe_drops(*selftest_run(levels), VDD)
    margins = strobe_margins(drops, 0.25, 0.98)
    assert margins[1] == pytest.approx(-0.12)
    assert margins[7] == pytest.approx(-0.08)
    assert min(margins[:1] + margins[2:7]) > 0


def test_margins_of_swapped_nodes_fail():
    swapped = [(n, p) for p, n in GOOD_LEVELS]
    drops = strobe_drops(*selftest_run(swapped), VDD)
    margins = strobe_margins(drops, 0.25, 0.98)
    assert margins[0] == pytest.approx(-0.24)
    assert sum(margin < 0 for margin in margins) == 5


@pytest.mark.parametrize("high, low", [(0.98, 0.25), (0, 0.98), (0.25, "low"), (0.25, np.nan)])
def test_margins_reject_bad_windows(high, low):
    drops = strobe_drops(*selftest_run(GOOD_LEVELS), VDD)
    with pytest.raises(MeasureError):
        strobe_margins(drops, high, low)


def test_margins_reject_bad_drops():
    with pytest.raises(MeasureError):
        strobe_margins({"ifp": np.zeros(8)}, 0.25, 0.98)
    with pytest.raises(MeasureError):
        strobe_margins({"ifp": np.zeros(7), "ifn": np.zeros(7)}, 0.25, 0.98)
    with pytest.raises(MeasureError):
        strobe_margins(None, 0.25, 0.98)
