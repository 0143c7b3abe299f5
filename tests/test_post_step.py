import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_step  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
START, STOP = post_step.WINDOW_S


def crest(t, ring_v=0.0, ring_hz=100e6, settle_v=0.0):
    """A 0.4 V crest of the 500 kHz IF at the step, a smooth settling and a ringing tone."""
    shifted = t - post_step.STEP_S
    out = 0.4 * np.cos(2 * math.pi * 500e3 * shifted)
    out -= settle_v * np.exp(-np.clip(shifted, 0, None) / 60e-9)
    return out + ring_v * np.sin(2 * math.pi * ring_hz * t)


def write_run(path, rings):
    t = np.arange(2.9e-6, 3.5e-6, 0.1e-9)
    columns = {"in": np.full_like(t, 0.9)}
    for stage in (1, 2, 3):
        columns[f"out{stage}"] = crest(t, rings.get(f"out{stage}", 0.0))
        columns[f"cf{stage}"] = crest(t, rings.get(f"cf{stage}", 0.0)) * 0.01
    rows = [" ".join(["time"] + post_step.NAMES)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in post_step.NAMES])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


# RINGING

def test_known_tone_is_measured():
    t = np.arange(2.9e-6, 3.5e-6, 0.1e-9)
    amplitude, frequency = post_step.ringing(t, crest(t, 5e-3), START, STOP)
    assert amplitude == pytest.approx(5e-3, rel=0.05)
    assert frequency == pytest.approx(100e6, abs=5e6)
    assert post_step.ringing(t, crest(t, 10e-3), START, STOP)[0] == pytest.approx(10e-3, rel=0.05)


def test_smooth_crest_and_settling_are_not_ringing():
    t = np.arange(2.9e-6, 3.5e-6, 0.1e-9)
    amplitude, _ = post_step.ringing(t, crest(t, settle_v=0.1), START, STOP)
    assert amplitude < 0.5e-3


def test_window_outside_the_run_fails():
    t = np.arange(2.9e-6, 3.2e-6, 0.1e-9)
    with pytest.raises(ValueError):
        post_step.ringing(t, crest(t), START, STOP)


# FIGURES

@pytest.mark.parametrize("rings", [{"out2": 4e-3, "out3": 1e-3}, {"out2": 1e-3, "out3": 4e-3}])
def test_worst_ringing_in_both_orders(tmp_path, rings):
    path = tmp_path / "step.dat"
    write_run(path, rings)
    figures = post_step.step_figures(path)
    assert post_step.worst_ringing(figures) == pytest.approx(4e-3, rel=0.05)
    assert figures["stage1_crest"] == pytest.approx(0.4, rel=0.01)


def test_garbled_run_fails():
    with pytest.raises(ValueError):
        post_step.step_figures(CASES / "step_garbled.txt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        post_step.step_figures(tmp_path / "step.dat")
