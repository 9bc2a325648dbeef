import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import iip3_post  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

STEP = 25e-12
START = 30e-9
F_IF = {"fund_lo": 10e6, "fund_hi": 15e6, "im3_lo": 5e6, "im3_hi": 20e6}


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_run(path, dbm, flip, fund, im3_lo, im3_hi, second=0.0, clip_db=20.0, balance=1.0,
              phase_ok=True, offset=0.0, step=STEP, settle=0.0):
    """One run of the bench: ifd, emf and isw on a uniform grid, as wrdata writes them.

    The 180 degree run inverts both tones. The IF holds both fundamentals and
    both IM3 products, which flip with them, and second-order products and a
    settling tail on the same bins, which do not and which the phase cycling
    must remove.
    """
    t = START + np.arange(int(round(200e-9 / step)) + 1) * step
    phi = math.pi if (flip and phase_ok) else 0.0
    w = 2 * math.pi * t
    ifd = (fund * np.cos(w * 10e6 + phi) + fund * np.cos(w * 15e6 + phi)
           + im3_lo * np.cos(w * 5e6 + phi) + im3_hi * np.cos(w * 20e6 + phi)
           + second * np.cos(w * 5e6 + 0.3) + second * np.cos(w * 20e6 + 0.7)
           + settle * np.exp(-(t - START) / 60e-9))
    tones = [freq + offset for freq in iip3_post.F_TONES]
    emf = emf_peak(dbm) * (np.sin(w * tones[0] + phi) + balance * np.sin(w * tones[1] + (phi if flip else 0.0)))
    mean = 2e-3
    rf = mean / 10 ** (clip_db / 20) / 2
    isw = mean + rf * (np.sin(w * iip3_post.F_TONES[0] + phi) + np.sin(w * iip3_post.F_TONES[1] + phi))
    path.write_text("".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}\n" for a, b, c, d in zip(t, ifd, emf, isw)))


def write_bench(folder, im3_lo=2e-6, im3_hi=4e-6, im3_slope=3.0, second=3e-6, move_lo=0.0, move_hi=0.0,
                step_flip=False, **options):
    """Two levels 5 dB apart: -45 dBm with 20 mV fundamentals, and -40 dBm.

    The step-check run is the -45 dBm, 0 degree run on a grid twice as fine,
    with move_lo and move_hi added in phase to its IM3 products.
    """
    for dbm, rise in ((-45, 0.0), (-40, 5.0)):
        fund = 0.02 * 10 ** (rise / 20)
        grow = 10 ** (im3_slope * rise / 20)
        for phase in ("0", "180"):
            write_run(folder / f"iip3_{dbm}_{phase}.dat", dbm, phase == "180", fund,
                      im3_lo * grow, im3_hi * grow, second * 10 ** (2 * rise / 20), **options)
    write_run(folder / "step_-45_0.dat", -45, step_flip, 0.02, im3_lo + move_lo, im3_hi + move_hi, second,
              step=STEP / 2, **options)


# Known answer: at -45 dBm, 20 mV against 2 uV is 80 dB (IIP3 -5 dBm) and
# against 4 uV is 73.98 dB (IIP3 -8.01 dBm), so the 20 MHz side is the worse.

def test_known_answer(tmp_path):
    write_bench(tmp_path)
    figures = iip3_post.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(-45 + 20 * math.log10(0.02 / 4e-6) / 2, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(figures["iip3_dbm"], abs=1e-9)
    assert figures["iip3_lower_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["tone_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["clip_margin_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["im3_cubic"] == 1
    assert figures["iip3_low_level_dbm"] == pytest.approx(figures["iip3_dbm"], abs=1e-9)
    assert figures["im3_step_db"] == pytest.approx(0.0, abs=1e-3)


def test_worse_side_in_both_orders(tmp_path):
    write_bench(tmp_path, im3_lo=4e-6, im3_hi=2e-6)
    figures = iip3_post.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(-8.01, abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(-8.01, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(-5.0, abs=0.01)


def test_second_order_products_are_removed(tmp_path):
    # with 10 uV of second order on both IM3 bins, a single run would read
    # neither the level nor the slope right
    write_bench(tmp_path, second=10e-6)
    assert iip3_post.measure(tmp_path)["iip3_dbm"] == pytest.approx(-8.01, abs=0.01)


# Off slope 3 the lower single-level figure stands. On the 20 MHz side -45 dBm
# gives -8.01 dBm. At -40 dBm a slope of 4 raises the IM3 by 20 dB against 5 dB
# of fundamental, so -40 + (73.98 + 5 - 20) / 2 = -10.51 dBm; a slope of 2 gives
# -5.51 dBm there, and the -45 dBm figure is the lower.

@pytest.mark.parametrize("slope, iip3_dbm, high_level_dbm", [(4.0, -10.51, -10.51), (2.0, -8.01, -5.51)])
def test_worse_single_level_off_third_order(tmp_path, slope, iip3_dbm, high_level_dbm):
    write_bench(tmp_path, im3_slope=slope)
    figures = iip3_post.measure(tmp_path)
    assert figures["im3_cubic"] == 0
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.01)
    assert figures["iip3_low_level_dbm"] == pytest.approx(-8.01, abs=0.01)
    assert figures["iip3_high_level_dbm"] == pytest.approx(high_level_dbm, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.01)
    assert figures["im3_slope_lower"] == pytest.approx(slope, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(iip3_dbm, abs=0.01)


def test_cubic_keeps_the_lower_level_figure(tmp_path):
    # slope 3.4 is inside the tolerance: the -45 dBm figure, although -40 dBm reads 1 dB lower
    write_bench(tmp_path, im3_slope=3.4)
    figures = iip3_post.measure(tmp_path)
    assert figures["im3_cubic"] == 1
    assert figures["iip3_dbm"] == pytest.approx(-8.01, abs=0.01)
    assert figures["iip3_high_level_dbm"] == pytest.approx(-9.01, abs=0.01)


# Step check: 0.2 uV in phase on the 2 uV 5 MHz product is 10 %, read as
# 20 log10(1.1) = 0.828 dB; 0.1 uV on the 4 uV 20 MHz product is 0.214 dB.

@pytest.mark.parametrize("move_lo, move_hi, lower_db, upper_db", [
    (0.2e-6, 0.1e-6, 0.828, 0.214), (0.05e-6, 0.4e-6, 0.214, 0.828)])
def test_step_move_known_answer(tmp_path, move_lo, move_hi, lower_db, upper_db):
    write_bench(tmp_path, move_lo=move_lo, move_hi=move_hi)
    figures = iip3_post.measure(tmp_path)
    assert figures["im3_step_lower_db"] == pytest.approx(lower_db, abs=0.002)
    assert figures["im3_step_upper_db"] == pytest.approx(upper_db, abs=0.002)
    assert figures["im3_step_db"] == pytest.approx(0.828, abs=0.002)
    assert figures["iip3_dbm"] == pytest.approx(-8.01, abs=0.01)


# A settling tail that both phases share leaves the IIP3 and the step check alone.
def test_common_settling_tail(tmp_path):
    write_bench(tmp_path)
    clean = iip3_post.measure(tmp_path)
    write_bench(tmp_path, settle=1e-3)
    tail = iip3_post.measure(tmp_path)
    assert tail["iip3_dbm"] == pytest.approx(clean["iip3_dbm"], abs=0.01)
    assert tail["im3_step_db"] == pytest.approx(0.0, abs=0.01)


def test_step_move_larger_than_the_im3(tmp_path):
    # the bin moving against the product reads by its size, 2.5 uV on 2 uV is 7.04 dB
    write_bench(tmp_path, move_lo=-2.5e-6)
    assert iip3_post.measure(tmp_path)["im3_step_db"] == pytest.approx(20 * math.log10(2.25), abs=0.002)


def test_step_run_of_another_stimulus(tmp_path):
    write_bench(tmp_path, step_flip=True)
    with pytest.raises(MeasureError, match="source"):
        iip3_post.measure(tmp_path)


def test_step_run_missing_or_garbled(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "step_-45_0.dat"
    path.write_text(path.read_text()[: len(path.read_text()) // 2] + "garbled\n")
    with pytest.raises(MeasureError):
        iip3_post.measure(tmp_path)
    path.unlink()
    with pytest.raises(MeasureError, match="step-check"):
        iip3_post.measure(tmp_path)
    (tmp_path / "step_-40_0.dat").write_text((tmp_path / "iip3_-40_0.dat").read_text())
    with pytest.raises(MeasureError, match="lower level"):
        iip3_post.measure(tmp_path)


def test_step_run_on_the_same_grid(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "step_-45_0.dat").write_text((tmp_path / "iip3_-45_0.dat").read_text())
    with pytest.raises(MeasureError, match="finer grid"):
        iip3_post.measure(tmp_path)


def test_no_figure_near_clipping(tmp_path):
    write_bench(tmp_path, clip_db=8.0)
    with pytest.raises(MeasureError, match="below clipping"):
        iip3_post.measure(tmp_path)


def test_unequal_tones(tmp_path):
    write_bench(tmp_path, balance=0.9)
    with pytest.raises(MeasureError, match="differ"):
        iip3_post.measure(tmp_path)


def test_tones_elsewhere(tmp_path):
    write_bench(tmp_path, offset=10e6)
    with pytest.raises(MeasureError, match="not two tones"):
        iip3_post.measure(tmp_path)


def test_tones_not_inverted(tmp_path):
    write_bench(tmp_path, phase_ok=False)
    with pytest.raises(MeasureError, match="inverted"):
        iip3_post.measure(tmp_path)


def test_missing_run(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "iip3_-40_180.dat").unlink()
    with pytest.raises(MeasureError):
        iip3_post.measure(tmp_path)
    for path in tmp_path.glob("*.dat"):
        path.unlink()
    with pytest.raises(MeasureError, match="two levels"):
        iip3_post.measure(tmp_path)


def test_garbled_run(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "iip3_-45_0.dat"
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError):
        iip3_post.measure(tmp_path)


def test_post_exits_without_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, clip_db=8.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        iip3_post.main()
    assert stop.value.code != 0
    assert "iip3_dbm" not in capsys.readouterr().out



def test_without_the_step_check(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "step_-45_0.dat").unlink()
    figures = iip3_post.measure(tmp_path, step=False)
    assert figures["iip3_dbm"] == pytest.approx(-45 + 20 * math.log10(0.02 / 4e-6) / 2, abs=0.01)
    assert not any(name.startswith("im3_step") for name in figures)
    with pytest.raises(MeasureError, match="step-check"):
        iip3_post.measure(tmp_path)
