import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_thd_wake  # noqa: E402

F0 = post_thd_wake.IF_HZ


def write_run(folder, levels):
    """out from 0 to 77 us, each code's span a sine of (amplitude, second, third) in volts."""
    t = np.linspace(0, 77e-6, 77001)
    out = np.zeros_like(t)
    bounds = {0: (0.0, 47e-6), 1: (47e-6, 77e-6 + 1e-9)}
    for code, (amplitude, second, third) in levels.items():
        span = (t >= bounds[code][0]) & (t < bounds[code][1])
        phase = 2 * math.pi * F0 * t[span]
        out[span] = amplitude * np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
    rows = ["time out"] + [f"{a:.9e} {b:.9e}" for a, b in zip(t, out)]
    (folder / "thd_wake.dat").write_text("\n".join(rows) + "\n")


def figures(capsys, folder):
    post_thd_wake.main(folder)
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_known_thd_at_each_code(tmp_path, capsys):
    # 8 mV of second harmonic on 800 mV is -40 dBc, 16 mV of third -34 dBc
    write_run(tmp_path, {0: (0.8, 0.008, 0.0), 1: (0.8, 0.0, 0.016)})
    result = figures(capsys, tmp_path)
    assert result["out_code0_mv"] == pytest.approx(800, abs=0.5)
    assert result["thd_code0_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result["thd_code1_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert result["thd_worst_dbc"] == pytest.approx(-33.98, abs=0.05)


def test_worst_code_in_both_orders(tmp_path, capsys):
    write_run(tmp_path, {0: (0.8, 0.016, 0.0), 1: (0.8, 0.008, 0.0)})
    assert figures(capsys, tmp_path)["thd_worst_dbc"] == pytest.approx(-33.98, abs=0.05)
    write_run(tmp_path, {0: (0.8, 0.008, 0.0), 1: (0.8, 0.016, 0.0)})
    assert figures(capsys, tmp_path)["thd_worst_dbc"] == pytest.approx(-33.98, abs=0.05)


def test_output_far_from_800_mv_fails(tmp_path, capsys):
    write_run(tmp_path, {0: (0.8, 0.0, 0.0008), 1: (0.4, 0.0, 0.0004)})
    result = figures(capsys, tmp_path)
    assert result["out_code1_mv"] == pytest.approx(400, abs=0.5)
    assert result["thd_code1_dbc"] > 0
    assert result["thd_worst_dbc"] > 0


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        post_thd_wake.main(tmp_path)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, {0: (0.8, 0.0, 0.0), 1: (0.8, 0.0, 0.0)})
    lines = (tmp_path / "thd_wake.dat").read_text().splitlines()
    (tmp_path / "thd_wake.dat").write_text("\n".join(lines[:70000]) + "\n")
    with pytest.raises(ValueError):
        post_thd_wake.main(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, {0: (0.8, 0.0, 0.0), 1: (0.8, 0.0, 0.0)})
    lines = (tmp_path / "thd_wake.dat").read_text().splitlines()
    lines[3000] = "3e-6 garbled"
    (tmp_path / "thd_wake.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post_thd_wake.main(tmp_path)
