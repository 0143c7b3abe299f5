import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import post_wake  # noqa: E402

VDD = 1.8
RISE_S = 5e-6
FALL_S = 95e-6


def columns(out_peak=0.4, ready_s=40e-6, step_s=None):
    """One wake-up from RISE_S to FALL_S: code 6 stepping to code 5 at step_s if given,
    ready from ready_s, and a 500 kHz output of out_peak."""
    t = np.linspace(0, 100e-6, 20001)
    out = out_peak * np.sin(2 * math.pi * post_wake.IF_HZ * t)
    code = np.full(t.size, 6)
    if step_s is not None:
        code[t >= step_s] = 5
    en = np.where((t >= RISE_S) & (t < FALL_S), VDD, 0.0)
    ready = np.where((t >= ready_s) & (t < FALL_S), VDD, 0.0)
    data = {"out": out, "v(en)": en, "v(ready)": ready}
    for bit in range(3):
        data[f"v(gain_code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return t, data


def test_known_wake():
    t, data = columns(step_s=20e-6)
    wake_s, out_v, _, code = post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)
    assert wake_s == pytest.approx(35e-6, abs=0.02e-6)
    assert out_v == pytest.approx(0.4, rel=0.01)
    assert code == 5


def test_ready_before_a_later_step_counts():
    t, data = columns(ready_s=20e-6, step_s=30e-6)
    assert post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)[0] == pytest.approx(15e-6, abs=0.02e-6)


def test_clipped_output_at_ready_is_false():
    t, data = columns(ready_s=20e-6, step_s=30e-6)
    data["out"] = np.where(t < 30e-6, 3.0, 1.0) * data["out"]
    assert math.isinf(post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)[0])


def test_ready_with_output_outside_window_is_false():
    for peak in (1.3, 0.1):
        t, data = columns(out_peak=peak)
        assert math.isinf(post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)[0])


def test_ready_at_the_fall_is_false():
    t, data = columns(ready_s=FALL_S - 1e-6)
    assert math.isinf(post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)[0])


def test_never_ready():
    t, data = columns(ready_s=1.0)
    assert math.isinf(post_wake.wake_figures(t, data, RISE_S, FALL_S, VDD)[0])


def test_wrong_count_of_wake_ups_fails(tmp_path):
    t, data = columns()
    rows = [" ".join(["time"] + post_wake.NAMES)]
    rows += [" ".join(f"{v:.9e}" for v in [t[i]] + [data[n][i] for n in post_wake.NAMES])
             for i in range(t.size)]
    (tmp_path / "wake.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        post_wake.main(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        post_wake.main(tmp_path, VDD)
