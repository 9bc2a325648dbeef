import math

import numpy as np
import pytest

from measure.waveform import (
    MeasureError,
    crossing_share,
    db20,
    dbm_available,
    decode_word,
    iip3,
    iip3_bounded,
    nf_ssb_db,
    phasor,
    read_table,
    spice_number,
    tone,
    word_pass,
    word_raw_ok,
    worst,
)

GOOD = [1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0]


# read_table

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


def test_table_paired_columns(tmp_path):
    t = np.arange(20) * 1e-9
    path = write_rows(tmp_path / "a.dat", zip(t, 2 * t, t, -t))
    table = read_table(path, ["vp", "vn"])
    assert np.allclose(table["time"], t)
    assert np.allclose(table["vp"], 2 * t)
    assert np.allclose(table["vn"], -t)


def test_table_single_scale(tmp_path):
    t = np.arange(16) * 1e-9
    path = write_rows(tmp_path / "a.dat", zip(t, t + 1, t - 1))
    table = read_table(path, ["vp", "vn"])
    assert np.allclose(table["vp"], t + 1)
    assert np.allclose(table["vn"], t - 1)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["v"])


def test_table_text_line(tmp_path):
    path = write_rows(tmp_path / "a.dat", [(i, i) for i in range(20)])
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        read_table(path, ["v"])


def test_table_wrong_column_count(tmp_path):
    path = write_rows(tmp_path / "a.dat", [(i, i, i, i, i) for i in range(20)])
    with pytest.raises(MeasureError, match="columns"):
        read_table(path, ["a", "b", "c"])


def test_table_ragged_rows(tmp_path):
    rows = [(i, i, i, i) for i in range(20)]
    rows[7] = (7, 7, 7)
    with pytest.raises(MeasureError):
        read_table(write_rows(tmp_path / "a.dat", rows), ["a", "b"])


def test_table_too_few_rows(tmp_path):
    path = write_rows(tmp_path / "a.dat", [(i, i) for i in range(15)])
    with pytest.raises(MeasureError, match="rows"):
        read_table(path, ["v"])


def test_table_time_columns_differ(tmp_path):
    rows = [(i, i, i, i) for i in range(20)]
    rows[5] = (5, 5, 5.5, 5)
    with pytest.raises(MeasureError, match="time columns"):
        read_table(write_rows(tmp_path / "a.dat", rows), ["a", "b"])


def test_table_non_finite(tmp_path):
    rows = [(i, i) for i in range(20)]
    rows[3] = (3, float("nan"))
    with pytest.raises(MeasureError):
        read_table(write_rows(tmp_path / "a.dat", rows), ["v"])


def test_table_empty(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path, ["v"])


# tone

STEP = 1e-9
T = np.arange(2000) * STEP
Y = 0.05 + 0.3 * np.sin(2 * np.pi * 10e6 * T) + 0.1 * np.sin(2 * np.pi * 30e6 * T + 0.7)


def test_tone_two_bins():
    assert tone(T, Y, 10e6, 0, 1e-6) == pytest.approx(0.3, abs=1e-6)
    assert tone(T, Y, 30e6, 0, 1e-6) == pytest.approx(0.1, abs=1e-6)


def test_phasor_keeps_the_phase():
    # a sine at phase 0.7 is a cosine at 0.7 - pi/2; the 1/f-grid window start keeps it
    expected = 0.1 * np.exp(1j * (0.7 - np.pi / 2))
    assert phasor(T, Y, 30e6, 0, 1e-6) == pytest.approx(expected, abs=1e-6)
    assert phasor(T, Y, 30e6, 0.2e-6, 0.7e-6) == pytest.approx(expected, abs=1e-6)
    assert phasor(T, -Y, 30e6, 0, 1e-6) == pytest.approx(-expected, abs=1e-6)
    assert phasor(T, Y, 10e6, 0, 1e-6) == pytest.approx(-0.3j, abs=1e-6)
    with pytest.raises(MeasureError, match="cycles"):
        phasor(T, Y, 10e6, 0, 1.05e-6)


def test_tone_inner_window():
    assert tone(T, Y, 10e6, 0.2e-6, 0.7e-6) == pytest.approx(0.3, abs=1e-6)


def test_tone_non_uniform():
    t = T.copy()
    t[500] += 0.3 * STEP
    with pytest.raises(MeasureError, match="uniform"):
        tone(t, Y, 10e6, 0, 1e-6)


def test_tone_non_integer_cycles():
    with pytest.raises(MeasureError, match="cycles"):
        tone(T, Y, 10e6, 0, 1.05e-6)


def test_tone_too_few_samples_per_period():
    with pytest.raises(MeasureError, match="samples per period"):
        tone(T, Y, 200e6, 0, 1e-6)


def test_tone_window_beyond_data():
    with pytest.raises(MeasureError, match="cover"):
        tone(T, Y, 10e6, 1.5e-6, 2.5e-6)


# db20 and dbm_available

def test_db20():
    assert db20(2) == pytest.approx(6.0206, abs=1e-4)
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for bad in (0, -1, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            db20(bad)


def test_dbm_available():
    assert dbm_available(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert dbm_available(2.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_available(0.2, rs=25) == pytest.approx(-6.9897, abs=1e-4)
    with pytest.raises(MeasureError):
        dbm_available(0)


# iip3: -30 dBm in gives -20 dBV fundamental and -60 dBV IM3, so IIP3 = -10 dBm

def level(pin, rise, im3_slope=3.0, swap=False):
    fund = 0.1 * 10 ** (rise / 20)
    im3 = 1e-3 * 10 ** (im3_slope * rise / 20)
    sides = (im3, im3 / 2) if not swap else (im3 / 2, im3)
    return {"pin_dbm": pin, "fund": fund, "im3_lo": sides[0], "im3_hi": sides[1]}


def test_iip3_known_answer():
    result = iip3([level(-30, 0), level(-28, 2)])
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=1e-9)
    assert result["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert result["fund_slope"] == pytest.approx(1.0, abs=1e-9)


def test_iip3_order_of_levels_and_sides():
    reference = iip3([level(-30, 0), level(-28, 2)])
    assert iip3([level(-28, 2), level(-30, 0)]) == pytest.approx(reference)
    assert iip3([level(-30, 0, swap=True), level(-28, 2, swap=True)]) == pytest.approx(reference)


def test_iip3_smaller_fundamental():
    for lo, hi in ((0.1, 0.2), (0.2, 0.1)):
        low = {"pin_dbm": -30, "fund_lo": lo, "fund_hi": hi, "im3_lo": 1e-3, "im3_hi": 1e-3}
        high = {"pin_dbm": -28, "fund_lo": 2 * lo, "fund_hi": 2 * hi, "im3_lo": 2e-3, "im3_hi": 2e-3}
        assert iip3([low, high])["iip3_dbm"] == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("slope", [2.0, 1.0])
def test_iip3_rejects_wrong_slope(slope):
    with pytest.raises(MeasureError, match=f"slope {slope:.2f}"):
        iip3([level(-30, 0), level(-28, 2, im3_slope=slope)])


def test_iip3_rejects_close_levels():
    with pytest.raises(MeasureError, match="differ"):
        iip3([level(-30, 0), level(-29.5, 0.5)])


def test_iip3_rejects_bad_input():
    with pytest.raises(MeasureError):
        iip3([level(-30, 0)])
    incomplete = level(-28, 2)
    del incomplete["im3_hi"]
    with pytest.raises(MeasureError):
        iip3([level(-30, 0), incomplete])


# iip3_bounded: at slope 3 the same figure as iip3; off it the lower of the two
# single-level figures. With level(), -30 dBm alone gives -10 dBm, and -28 dBm
# with an IM3 slope of 4 gives -28 + (-18 + 52) / 2 = -11 dBm, with a slope of 2
# -28 + (-18 + 56) / 2 = -9 dBm.

def test_iip3_bounded_cubic_is_iip3():
    levels = [level(-30, 0), level(-28, 2, im3_slope=3.4)]
    result = iip3_bounded(levels)
    assert result["cubic"]
    assert result["iip3_dbm"] == pytest.approx(iip3(levels)["iip3_dbm"], abs=1e-9)
    assert result["iip3_high_dbm"] == pytest.approx(-10.4, abs=1e-9)


@pytest.mark.parametrize("slope, expected, high", [(4.0, -11.0, -11.0), (2.0, -10.0, -9.0)])
def test_iip3_bounded_takes_the_lower_single_level(slope, expected, high):
    for levels in ([level(-30, 0), level(-28, 2, im3_slope=slope)],
                   [level(-28, 2, im3_slope=slope), level(-30, 0)]):
        result = iip3_bounded(levels)
        assert not result["cubic"]
        assert result["iip3_dbm"] == pytest.approx(expected, abs=1e-9)
        assert result["iip3_low_dbm"] == pytest.approx(-10.0, abs=1e-9)
        assert result["iip3_high_dbm"] == pytest.approx(high, abs=1e-9)
        assert result["im3_slope"] == pytest.approx(slope, abs=1e-9)
        assert result["fund_slope"] == pytest.approx(1.0, abs=1e-9)


def test_iip3_bounded_rejects_bad_input():
    with pytest.raises(MeasureError):
        iip3_bounded([level(-30, 0)])
    with pytest.raises(MeasureError, match="differ"):
        iip3_bounded([level(-30, 0), level(-29.5, 0.5)])
    with pytest.raises(MeasureError):
        iip3_bounded([level(-30, 0), dict(level(-28, 2), im3_lo="garbled")])
    with pytest.raises(MeasureError):
        iip3_bounded([level(-30, 0), level(-28, 2)], slope_tolerance=0)


# crossing_share: two 20 ps crossings in a 400 ps period

def test_crossing_share():
    assert crossing_share(2e10, 0.4, 2.5e9) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(MeasureError):
        crossing_share(1e9, 0.4, 2.5e9)
    with pytest.raises(MeasureError):
        crossing_share(0, 0.4, 2.5e9)


# nf_ssb_db: (pi/2)^2 * 2 + 5e-18 / (4 * 8.0077642e-19) = 6.4957872, so 8.12632 dB

def test_nf_known_answer():
    states = [(0.25, 2e-18), (0.75, 6e-18)]
    assert nf_ssb_db(2.0, states, 2.0) == pytest.approx(8.12632, abs=1e-4)
    assert nf_ssb_db(2.0, states[::-1], 2.0) == pytest.approx(8.12632, abs=1e-4)


def test_nf_rejects_bad_input():
    with pytest.raises(MeasureError, match="sum"):
        nf_ssb_db(2.0, [(0.5, 1e-18), (0.6, 1e-18)], 2.0)
    with pytest.raises(MeasureError):
        nf_ssb_db(2.0, [(-0.5, 1e-18), (1.5, 1e-18)], 2.0)
    with pytest.raises(MeasureError):
        nf_ssb_db(2.0, [], 2.0)
    with pytest.raises(MeasureError):
        nf_ssb_db(0.5, [(1.0, 1e-18)], 2.0)
    with pytest.raises(MeasureError):
        nf_ssb_db(2.0, [(1.0, float("nan"))], 2.0)


# decode_word: 20 ns bits from 100 ns, 1 ns edges, idle low

VDD = 1.8
BIT = 20e-9
FIRST = 100e-9


def serial(word, vdd=VDD):
    edges = FIRST + np.arange(len(word) + 1) * BIT
    levels = [0] + list(word) + [0]
    times, values = [0.0], [0.0]
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        times += [edge - 0.5e-9, edge + 0.5e-9]
        values += [before * vdd, after * vdd]
    t = np.arange(0, 500e-9, 0.1e-9)
    return t, np.interp(t, times, values)


def test_decode_good_word():
    t, v = serial(GOOD)
    bits = decode_word(t, v, FIRST, BIT, VDD)
    assert bits == GOOD
    assert word_pass(bits)
    assert word_raw_ok(bits)


def test_decode_late_strobe_fails():
    t, v = serial(GOOD)
    bits = decode_word(t, v, FIRST + BIT, BIT, VDD)
    assert bits == GOOD[1:] + [0]
    assert not word_pass(bits)


def test_decode_undecided_level():
    t, v = serial(GOOD)
    middle = (t > FIRST + 3 * BIT) & (t < FIRST + 4 * BIT)
    v[middle] = 0.5 * VDD
    with pytest.raises(MeasureError, match="bit 3"):
        decode_word(t, v, FIRST, BIT, VDD)


def test_decode_strobe_outside_waveform():
    t, v = serial(GOOD)
    with pytest.raises(MeasureError, match="outside"):
        decode_word(t, v, 300e-9, BIT, VDD)


# word checks

def test_word_raw_ok():
    assert word_raw_ok(GOOD)
    assert not word_raw_ok(GOOD[:10] + [0, 1])
    assert not word_raw_ok(GOOD[:10] + [1, 1])
    assert not word_raw_ok([1, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1])


def test_word_rejects_malformed():
    for bad in (GOOD + [0], GOOD[:11], GOOD[:11] + [2]):
        with pytest.raises(MeasureError):
            word_pass(bad)
        with pytest.raises(MeasureError):
            word_raw_ok(bad)


# worst

def test_worst_both_orders():
    assert worst({"f2400": 3.0, "f2480": 1.0}) == ("f2480", 1.0)
    assert worst({"f2480": 1.0, "f2400": 3.0}) == ("f2480", 1.0)
    assert worst({"f2400": 3.0, "f2480": 1.0}, key="max") == ("f2400", 3.0)
    assert worst({"f2480": 1.0, "f2400": 3.0}, key="max") == ("f2400", 3.0)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": math.nan})
    with pytest.raises(MeasureError):
        worst({"a": 1.0}, key="mean")


def test_spice_number():
    assert spice_number("2.44g") == pytest.approx(2.44e9)
    assert spice_number("10meg") == pytest.approx(1e7)
    assert spice_number("5m") == pytest.approx(5e-3)
    assert spice_number("-3") == -3
    for bad in ["", "g", "2.4x", "nan"]:
        with pytest.raises(MeasureError):
            spice_number(bad)
