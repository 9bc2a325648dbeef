import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError

sys.dont_write_bytecode = True
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "bench" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_stepping_that_a_later_method_completes_is_no_failure():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nInitial Transient Solution\n")
    assert bench.failures(text) == []


def test_stepping_that_nothing_completes_fails():
    text = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
            "Warning: source stepping failed\nError: doAnalyses: no convergence\n")
    assert len(bench.failures(text)) == 4


def test_completion_after_the_operating_point_does_not_excuse_it():
    text = "Warning: Dynamic gmin stepping failed\nInitial Transient Solution\nNote: source stepping completed\n"
    assert bench.failures(text) == ["Warning: Dynamic gmin stepping failed"]


@pytest.mark.parametrize("line", ["Error: no such vector", "Warning: timestep too small", "singular matrix"])
def test_other_failures_are_caught(line):
    assert bench.failures("Note: fine\n" + line + "\n") == [line]


def sweep_log(points):
    return "".join(f"steer_dc {v:.4f} {0.5 + v:.4f}\nsteer_ac 0.015 1e-3 {0.5 + v:.4f}\n" for v in points)


def test_steering_sweep_reads_every_point():
    log = sweep_log(np.linspace(-0.4, 0.4, bench.STEER.size))
    vdg, share, g2, b2, split = bench.steering_sweep(log)
    assert vdg.size == bench.STEER.size
    assert share[0] == pytest.approx(0.1) and split[-1] == pytest.approx(0.9)


def test_steering_sweep_fails_on_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        bench.steering_sweep(sweep_log(np.linspace(-0.4, 0.4, bench.STEER.size - 1)))
    log = sweep_log(np.linspace(-0.4, 0.4, bench.STEER.size)).replace("0.015", "nan?", 1)
    with pytest.raises(MeasureError):
        bench.steering_sweep(log)
