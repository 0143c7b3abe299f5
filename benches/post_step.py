"""Ringing of each stage after the full-swing step at the crest, from benches/step.sp."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

STEP_S = 3e-6
WINDOW_S = (STEP_S + 200e-9, STEP_S + 400e-9)  # after the outputs have slewed to the crest
LOWEST_HZ = 30e6
RESAMPLE_S = 0.25e-9
NAMES = ["in", "out1", "out2", "out3", "cf1", "cf2", "cf3"]


def ringing(time, values, start, stop, lowest_hz=LOWEST_HZ, step=RESAMPLE_S):
    """Peak amplitude and frequency of the largest spectral line above lowest_hz in a window.

    A cubic fitted over the window is taken out first, so the crest itself and
    a smooth settling do not count as ringing.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop or time[0] > start or time[-1] < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, values)
    scaled = (grid - grid.mean()) / (stop - start)
    residual = samples - np.polyval(np.polyfit(scaled, samples, 3), scaled)
    window = np.hanning(grid.size)
    spectrum = np.abs(np.fft.rfft(residual * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(grid.size, step)
    band = np.flatnonzero(frequency >= lowest_hz)
    if band.size == 0:
        raise ValueError("no frequency above the lowest one in the window")
    index = band[np.argmax(spectrum[band])]
    return float(spectrum[index]), float(frequency[index])


def step_figures(path):
    """Crest reached and ringing of every stage's output and current-follower input."""
    time, data = measure.read_wrdata(path, NAMES)
    span = (time >= STEP_S) & (time <= WINDOW_S[1])
    figures = {}
    for stage in (1, 2, 3):
        figures[f"stage{stage}_crest"] = float(np.max(data[f"out{stage}"][span]))
        for node, name in (("out", f"out{stage}"), ("cf", f"cf{stage}")):
            figures[f"stage{stage}_{node}"] = ringing(time, data[name], *WINDOW_S)
    return figures


def worst_ringing(figures):
    """Largest ringing amplitude over every stage and node."""
    amplitudes = [value[0] for key, value in figures.items() if isinstance(value, tuple)]
    if not amplitudes:
        raise ValueError("no ringing figures")
    return max(amplitudes)


def main(folder):
    figures = step_figures(Path(folder) / "step.dat")
    for stage in (1, 2, 3):
        print(f"stage{stage}_crest_mv = {figures[f'stage{stage}_crest'] * 1e3:.1f}")
        for node in ("out", "cf"):
            amplitude, frequency = figures[f"stage{stage}_{node}"]
            print(f"ring_stage{stage}_{node}_mv = {amplitude * 1e3:.3f}")
            print(f"ring_stage{stage}_{node}_mhz = {frequency / 1e6:.0f}")
    worst = worst_ringing(figures)
    measure.print_figure("ring_worst_mv", worst * 1e3 if math.isfinite(worst) else None, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
