"""Settled amplitudes, attack and release from the staircase that benches/loop.sp writes."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
WINDOW_V = (0.150, 1.0)
STEP_RATIO = 1.02


def step_times(time, envelope):
    """Times where the input amplitude jumps by more than 2 %, one per jump."""
    ratio = envelope[1:] / np.maximum(envelope[:-1], 1e-12)
    jumps = np.flatnonzero((ratio > STEP_RATIO) | (ratio < 1 / STEP_RATIO))
    times = []
    for index in jumps:
        if not times or time[index] - times[-1] > 1e-6:
            times.append(float(time[index]))
    return times


def loop_figures(path, vdd):
    names = ["out", "v(env)", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]
    time, data = measure.read_wrdata(path, names)
    threshold = vdd / 2
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    steps = step_times(time, data["v(env)"])
    if not steps:
        raise ValueError(f"{path}: no input step found")
    starts = [float(time[0])] + steps
    results = measure.plateaus(time, data["out"], data["v(ready)"], code, starts, IF_HZ,
                               window=WINDOW_V, threshold=threshold)
    ends, env = measure.envelope(time, data["out"], IF_HZ)

    attack = []
    release = []
    for index, step in enumerate(steps, start=1):
        before = np.interp(step - 1e-6, time, data["v(env)"])
        after = np.interp(step + 1e-6, time, data["v(env)"])
        end = results[index]["end"]
        span = (ends > step) & (ends <= end)
        left = np.any((env[span] < WINDOW_V[0]) | (env[span] > WINDOW_V[1]))
        delay = measure.time_to_window(ends, env, step, end, *WINDOW_V)
        if after > before:
            attack.append(delay)
        elif left:
            release.append(delay)
    return results, attack, release


def main(folder, vdd):
    results, attack, release = loop_figures(Path(folder) / "loop.dat", vdd)
    for index, result in enumerate(results):
        print(f"plateau{index}_mv = {result['amplitude'] * 1e3:.1f}")
        print(f"plateau{index}_dc_mv = {result['dc'] * 1e3:.1f}")
        print(f"plateau{index}_code = {result['code']}")
        print(f"plateau{index}_settled = {int(result['settled'])}")
    lowest, highest = measure.plateau_extremes(results)
    measure.print_figure("settled_min_mv", lowest * 1e3, "min")
    measure.print_figure("settled_max_mv", highest * 1e3, "max")
    measure.print_figure("attack_us", max(attack) * 1e6 if attack else math.nan, "max")
    measure.print_figure("release_us", max(release) * 1e6 if release else 0.0, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
