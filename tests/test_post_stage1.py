import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_stage1  # noqa: E402

COLUMNS = post_stage1.COLUMNS


def write_run(path, out_peak=0.8, third_dbc=-50.0, gain_db=0.0):
    """A stage 1 run with a known output level, third harmonic and gain, in wrdata form."""
    t = np.linspace(0, 24e-6, 4801)
    w = 2 * math.pi * post_stage1.IF_HZ
    third = out_peak * 10 ** (third_dbc / 20)
    out = out_peak * np.sin(w * t) + third * np.sin(3 * w * t)
    source = 1.1 * out_peak / 10 ** (gain_db / 20) * np.sin(w * t)
    muted = np.where(t < 8e-6, source / 20, source / 1.1)
    columns = {
        "source": source, "in": muted, "out": out, "cf": 1e-3 * np.sin(w * t), "r2": out,
        "v(o1p)": 0.9 + out / 2, "v(o1n)": 0.9 - out / 2, "v(xdut.dvp)": np.full_like(t, 0.2),
        "v(xdut.dvn)": np.full_like(t, 0.2), "v(xdut.cfp)": 1.0 + 5e-4 * np.sin(w * t),
        "supply": np.full_like(t, 40e-6),
    }
    rows = [" ".join(["time"] + COLUMNS)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in COLUMNS])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def test_known_distortion_gain_and_mute(tmp_path):
    path = tmp_path / "stage1_0db.dat"
    write_run(path, third_dbc=-50.0, gain_db=-3.0)
    figures = post_stage1.gain_figures(path)
    assert figures["thd"] == pytest.approx(-50.0, abs=0.3)
    assert figures["gain"] == pytest.approx(-3.0, abs=0.05)
    assert figures["mute_db"] == pytest.approx(20 * math.log10(20), abs=0.2)
    assert figures["m1v_mv"] == pytest.approx(300.0, abs=2)


def test_wrong_level_fails_the_row(tmp_path):
    path = tmp_path / "stage1_0db.dat"
    write_run(path, out_peak=0.4)
    assert math.isinf(post_stage1.gain_figures(path)["thd"])


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "stage1_0db.dat"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[100] = "1e-6 not numbers"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_stage1.gain_figures(path)
