import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_thresholds  # noqa: E402


def write_run(folder, positive=1.2, negative=1.2, high_mv=800.0):
    """A clipped output with the given crests in volts and the deck's high_mv line."""
    t = np.linspace(0, 425e-6, 42501)
    wave = np.sin(2 * math.pi * 500e3 * t)
    clipped = np.where(wave > 0, positive * wave, negative * wave)
    rows = ["time clipped"] + [f"{a:.9e} {b:.9e}" for a, b in zip(t, clipped)]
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
