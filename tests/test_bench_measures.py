import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import post_loop  # noqa: E402
import post_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# SETTLING

def test_settle_time_of_exponential():
    t = np.linspace(0, 40e-6, 4001)
    v = 0.9 - 0.5 * np.exp(-(t - 20e-6).clip(0) / 1e-6)
    # 0.5 exp(-x/1us) falls under 20 mV after ln(25) us
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.020) == pytest.approx(math.log(25) * 1e-6, rel=0.02)


def test_settle_time_relative_band():
    t = np.linspace(0, 40e-6, 4001)
    v = 2e-6 * (1 + np.exp(-(t - 20e-6).clip(0) / 2e-6))
    # exp(-x/2us) falls under 5 % after 2 ln(20) us
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.05, relative=True) == pytest.approx(
        2 * math.log(20) * 1e-6, rel=0.02)


def test_settle_time_picks_last_excursion():
    t = np.linspace(0, 40e-6, 4001)
    v = np.full_like(t, 0.9)
    v[(t > 22e-6) & (t < 23e-6)] = 1.0
    v[(t > 30e-6) & (t < 31e-6)] = 0.8
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.020) == pytest.approx(11e-6, abs=0.02e-6)


def test_settle_time_ending_outside_never_settles():
    t = np.linspace(0, 40e-6, 4001)
    v = np.where(t > 39.99e-6, 2.0, 0.9)
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.020) == math.inf


def test_settle_time_against_target():
    t = np.linspace(0, 40e-6, 4001)
    v = np.full_like(t, 1.5)
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.020, target=0.8) == math.inf
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.020, target=1.49) == 0


def test_settle_time_averages_out_short_spikes():
    t = np.linspace(0, 40e-6, 40001)
    v = np.full_like(t, 0.9)
    v[(t > 30e-6) & (t < 30.05e-6)] = 1.0
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.002) == pytest.approx(10.05e-6, abs=0.01e-6)
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.002, average=1e-6) == pytest.approx(11.03e-6, abs=0.02e-6)
    # a lasting step is not averaged away
    v[t > 35e-6] = 0.95
    # the running mean comes within 2 mV of the new level 0.96 us after the step
    assert measure.settle_time(t, v, 20e-6, 40e-6, 0.002, average=1e-6) == pytest.approx(15.96e-6, abs=0.02e-6)


def test_settle_time_too_few_samples_fails():
    with pytest.raises(ValueError):
        measure.settle_time([0, 1e-6], [0, 0], 0, 1e-6, 0.02)


# LOOP STAIRCASE

def test_step_times_in_both_directions():
    t = np.linspace(0, 300e-6, 30001)
    env = np.where(t < 100e-6, 1e-3, np.where(t < 200e-6, 3.16e-3, 1e-3))
    assert post_loop.step_times(t, env) == pytest.approx([100e-6, 200e-6], abs=0.02e-6)


def test_step_times_ignore_flat_input():
    t = np.linspace(0, 300e-6, 3001)
    assert post_loop.step_times(t, np.full_like(t, 5e-3)) == []


# NOISE SUMMARY

def test_noise_contributions_rank_devices_not_parts():
    values = post_noise.read_summary(CASES / "noise_summary.txt")
    ranked = post_noise.contributions(values)
    assert [name for name, _ in ranked] == ["_r.xdut.xstage1.xr1p.x0.rbody",
                                            ".m.xdut.xstage1.xm1cp.msky130_fd_pr__pfet_01v8"]
    assert ranked[0][1] == pytest.approx(4e-5)


def test_noise_summary_garbled_fails():
    with pytest.raises(ValueError):
        post_noise.read_summary(CASES / "noise_garbled.txt")


def test_noise_summary_missing_fails():
    with pytest.raises(FileNotFoundError):
        post_noise.read_summary(CASES / "no_such_summary.txt")
