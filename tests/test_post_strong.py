import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_strong  # noqa: E402

VDD = 1.8


def write_run(path, out_peak=0.3, third_dbc=-40.0, ready_s=60e-6, en_spans=((4.2e-6, 124.2e-6),)):
    """One wake-up with ready rising at ready_s, code 0 and a known output level and third harmonic."""
    t = np.linspace(0, 124.2e-6, 24841)
    w = 2 * math.pi * post_strong.IF_HZ
    out = out_peak * (np.sin(w * t) + 10 ** (third_dbc / 20) * np.sin(3 * w * t))
    en = np.zeros_like(t)
    for rise, fall in en_spans:
        en[(t >= rise) & (t < fall)] = VDD
    columns = {
        "out": out, "v(en)": en, "v(ready)": np.where(t >= ready_s, VDD, 0.0),
        "v(gain_code2)": np.zeros_like(t), "v(gain_code1)": np.zeros_like(t),
        "v(gain_code0)": np.zeros_like(t), "supply": np.full_like(t, 90e-6),
    }
    names = post_strong.NAMES
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in names])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def test_known_wake(tmp_path):
    path = tmp_path / "strong.dat"
    write_run(path)
    figures = post_strong.strong_figures(path, VDD)
    assert figures["wake_s"] == pytest.approx(55.8e-6, abs=0.1e-6)
    assert figures["out_v"] == pytest.approx(0.3, rel=0.01)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert figures["current_a"] == pytest.approx(90e-6, rel=1e-3)


def test_output_outside_window_fails(tmp_path):
    path = tmp_path / "strong.dat"
    write_run(path, out_peak=1.3)
    assert math.isinf(post_strong.strong_figures(path, VDD)["wake_s"])


def test_never_ready_fails(tmp_path):
    path = tmp_path / "strong.dat"
    write_run(path, ready_s=1.0)
    assert math.isinf(post_strong.strong_figures(path, VDD)["wake_s"])


def test_two_wakes_fail(tmp_path):
    path = tmp_path / "strong.dat"
    write_run(path, en_spans=((4.2e-6, 50e-6), (60e-6, 124.2e-6)))
    with pytest.raises(ValueError):
        post_strong.strong_figures(path, VDD)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "strong.dat"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[300] = "1e-6 garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_strong.strong_figures(path, VDD)
