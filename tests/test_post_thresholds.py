import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_thresholds  # noqa: E402


def write_run(folder, positive=1.2, negative=1.2, high_mv=800.0, reading=0.6, trip=0.5):
    """A clipped output with the given crests in volts, the second detector's reading
    with a 2 MHz ripple of 10 mV, th_high - base, and the deck's high_mv line."""
    t = np.linspace(0, 425e-6, 42501)
    wave = np.sin(2 * math.pi * 500e3 * t)
    clipped = np.where(wave > 0, positive * wave, negative * wave)
    held = np.where(t < 400e-6, 0.1, reading + 0.01 * np.sin(2 * math.pi * 2e6 * t))
    ladder = np.where(t < 400e-6, 0.2, trip)
    rows = ["time clipped reading trip"] + [
        f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, clipped, held, ladder)
    ]
    (folder / "clip.dat").write_text("\n".join(rows) + "\n")
    (folder / "high.txt").write_text(f"high_mv = {high_mv:.10e}\n")


def test_known_margin(tmp_path):
    write_run(tmp_path)
    clip_mv, margin = post_thresholds.clip_margin(tmp_path)
    assert clip_mv == pytest.approx(1200, abs=2)
    assert margin == pytest.approx(1.5, abs=0.003)


def test_lower_crest_either_side(tmp_path):
    write_run(tmp_path, positive=1.4, negative=1.0)
    assert post_thresholds.clip_margin(tmp_path)[0] == pytest.approx(1000, abs=2)
    write_run(tmp_path, positive=1.0, negative=1.4)
    assert post_thresholds.clip_margin(tmp_path)[0] == pytest.approx(1000, abs=2)


def test_no_trip_fails_the_row(tmp_path):
    write_run(tmp_path, high_mv=9999)
    assert math.isnan(post_thresholds.clip_margin(tmp_path)[1])


def test_missing_or_garbled_trip_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "high.txt").write_text("high_mv = garbled\n")
    with pytest.raises(ValueError):
        post_thresholds.clip_margin(tmp_path)
    (tmp_path / "high.txt").unlink()
    with pytest.raises(OSError):
        post_thresholds.clip_margin(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "clip.dat").read_text().splitlines()
    lines[40600] = "4.06e-4 garbled"
    (tmp_path / "clip.dat").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_thresholds.clip_margin(tmp_path)


def test_known_overload_margin(tmp_path):
    write_run(tmp_path)
    reading_mv, trip_mv, margin = post_thresholds.overload_margin(tmp_path)
    assert reading_mv == pytest.approx(600, abs=1)
    assert trip_mv == pytest.approx(500, abs=0.1)
    assert margin == pytest.approx(1.2, abs=0.003)


def test_overload_under_the_trip(tmp_path):
    write_run(tmp_path, reading=0.4, trip=0.5)
    assert post_thresholds.overload_margin(tmp_path)[2] == pytest.approx(0.8, abs=0.003)


def test_overload_reading_below_base_fails_the_row(tmp_path):
    write_run(tmp_path, reading=-0.6, trip=0.5)
    assert post_thresholds.overload_margin(tmp_path)[2] < 0


def test_overload_without_a_ladder_fails_the_row(tmp_path):
    write_run(tmp_path, trip=-0.5)
    assert math.isnan(post_thresholds.overload_margin(tmp_path)[2])
    write_run(tmp_path, trip=0.0)
    assert math.isnan(post_thresholds.overload_margin(tmp_path)[2])


def test_overload_missing_or_garbled_columns_fail(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "clip.dat").read_text().splitlines()
    lines[0] = "time clipped reading"
    lines[1:] = [" ".join(line.split()[:3]) for line in lines[1:]]
    (tmp_path / "clip.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(KeyError):
        post_thresholds.overload_margin(tmp_path)
    write_run(tmp_path)
    lines = (tmp_path / "clip.dat").read_text().splitlines()
    lines[41000] = "4.1e-4 1.0 garbled 0.5"
    (tmp_path / "clip.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post_thresholds.overload_margin(tmp_path)
    (tmp_path / "clip.dat").unlink()
    with pytest.raises(OSError):
        post_thresholds.overload_margin(tmp_path)


def test_main_prints_both_margins(tmp_path, capsys):
    write_run(tmp_path)
    post_thresholds.main(tmp_path)
    printed = capsys.readouterr().out
    assert "clip_margin = 1.5" in printed
    assert "overload_margin = 1.2" in printed
