import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import iip3_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

STEP = 25e-12
START = 30e-9
F_IF = {"fund_lo": 10e6, "fund_hi": 15e6, "im3_lo": 5e6, "im3_hi": 20e6}


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_run(path, dbm, flip, fund, im3_lo, im3_hi, second=0.0, clip_db=20.0, balance=1.0,
              phase_ok=True, offset=0.0):
    """One run of the bench: ifd, emf and isw on a uniform grid, as wrdata writes them.

    The IF holds both fundamentals, both IM3 products with their phase rules
    (2 phi1 - phi2 at 5 MHz, 2 phi2 - phi1 at 20 MHz), and second-order products
    on the same bins (phi2 - phi1 at 5 MHz, 2 phi1 at 20 MHz) that the phase
    cycling must remove.
    """
    t = START + np.arange(int(round(200e-9 / STEP)) + 1) * STEP
    phi = math.pi if (flip and phase_ok) else 0.0
    w = 2 * math.pi * t
    ifd = (fund * np.cos(w * 10e6 + phi) + fund * np.cos(w * 15e6)
           + im3_lo * np.cos(w * 5e6 + 2 * phi) + im3_hi * np.cos(w * 20e6 - phi)
           + second * np.cos(w * 5e6 - phi + 0.3) + second * np.cos(w * 20e6 + 2 * phi + 0.7))
    tones = [freq + offset for freq in iip3_post.F_TONES]
    emf = emf_peak(dbm) * (np.sin(w * tones[0] + phi) + balance * np.sin(w * tones[1]))
    mean = 2e-3
    rf = mean / 10 ** (clip_db / 20) / 2
    isw = mean + rf * (np.sin(w * iip3_post.F_TONES[0] + phi) + np.sin(w * iip3_post.F_TONES[1]))
    path.write_text("".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}\n" for a, b, c, d in zip(t, ifd, emf, isw)))


def write_bench(folder, im3_lo=2e-6, im3_hi=4e-6, im3_slope=3.0, second=3e-6, **options):
    """Two levels 5 dB apart: -45 dBm with 20 mV fundamentals, and -40 dBm."""
    for dbm, rise in ((-45, 0.0), (-40, 5.0)):
        fund = 0.02 * 10 ** (rise / 20)
        grow = 10 ** (im3_slope * rise / 20)
        for phase in ("0", "180"):
            write_run(folder / f"iip3_{dbm}_{phase}.dat", dbm, phase == "180", fund,
                      im3_lo * grow, im3_hi * grow, second * 10 ** (2 * rise / 20), **options)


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


@pytest.mark.parametrize("slope", [2.0, 4.0])
def test_no_figure_off_third_order(tmp_path, slope):
    write_bench(tmp_path, im3_slope=slope)
    with pytest.raises(MeasureError, match="not third order"):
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


def test_first_tone_not_inverted(tmp_path):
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
    write_bench(tmp_path, im3_slope=2.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        iip3_post.main()
    assert stop.value.code != 0
    assert "iip3_dbm" not in capsys.readouterr().out

