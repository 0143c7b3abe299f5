"""Wake-up at 300 mV, settled amplitudes, attack and release from the run that benches/loop.sp writes."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import post_wake

IF_HZ = 500e3
WINDOW_V = (0.150, 1.0)
STEP_RATIO = 1.02
SETTLE_S = 40e-6
NAMES = ["out", "v(env)", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)",
         "supply"]


def step_times(time, envelope):
    """Times where the input amplitude jumps by more than 2 %, one per jump."""
    ratio = envelope[1:] / np.maximum(envelope[:-1], 1e-12)
    jumps = np.flatnonzero((ratio > STEP_RATIO) | (ratio < 1 / STEP_RATIO))
    times = []
    for index in jumps:
        if not times or time[index] - times[-1] > 1e-6:
            times.append(float(time[index]))
    return times


def first_wake(time, data, end, vdd):
    """Enable to ready, settled output, THD and supply current of the wake-up that ends at end."""
    spans = post_wake.enable_spans(time, data["v(en)"], vdd / 2)
    if len(spans) != 1:
        raise ValueError(f"expected one rise of en, found {len(spans)}")
    rise = spans[0][0]
    if not rise < end:
        raise ValueError("the input steps before en rises")
    wake_s, out_v, _, code = post_wake.wake_figures(time, data, rise, end, vdd)
    start = end - SETTLE_S
    total, _ = measure.thd(time, data["out"], IF_HZ, start, end)
    span = (time >= start) & (time <= end)
    current = float(np.mean(data["supply"][span]))
    inside = WINDOW_V[0] <= out_v <= WINDOW_V[1]
    _, low, high, changes = measure.after_ready(time, data["out"], data["v(ready)"], data["code"],
                                                rise, end, IF_HZ, threshold=vdd / 2)
    return {"wake_s": wake_s if inside else float("inf"), "out_v": out_v, "code": code,
            "thd_dbc": total, "current_a": current, "from_ready_min_v": low,
            "from_ready_max_v": high, "steps_after_ready": changes if math.isfinite(high) else math.nan}


def loop_figures(path, vdd):
    time, data = measure.read_wrdata(path, NAMES)
    threshold = vdd / 2
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    steps = step_times(time, data["v(env)"])
    if not steps:
        raise ValueError(f"{path}: no input step found")
    starts = [float(time[0])] + steps
    results = measure.plateaus(time, data["out"], data["v(ready)"], code, starts, IF_HZ,
                               window=WINDOW_V, threshold=threshold)
    for result in results:
        start = max(result["start"], result["end"] - SETTLE_S)
        result["thd_dbc"], _ = measure.thd(time, data["out"], IF_HZ, start, result["end"])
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
    wake = first_wake(time, dict(data, code=code), steps[0], vdd)
    return results, attack, release, wake


def worst_thd(results):
    """Highest THD over the plateaus; NaN if there are none."""
    return max((result["thd_dbc"] for result in results), default=math.nan)


def print_plateaus(results):
    """Each plateau's figures, then the lowest and highest settled amplitude."""
    for index, result in enumerate(results):
        print(f"plateau{index}_mv = {result['amplitude'] * 1e3:.1f}")
        print(f"plateau{index}_dc_mv = {result['dc'] * 1e3:.1f}")
        print(f"plateau{index}_thd_dbc = {result['thd_dbc']:.2f}")
        print(f"plateau{index}_code = {result['code']}")
        print(f"plateau{index}_settled = {int(result['settled'])}")
    lowest, highest = measure.plateau_extremes(results)
    measure.print_figure("settled_min_mv", lowest * 1e3, "min")
    measure.print_figure("settled_max_mv", highest * 1e3, "max")


def main(folder, vdd):
    results, attack, release, strong = loop_figures(Path(folder) / "loop.dat", vdd)
    print_plateaus(results)
    measure.print_figure("thd_worst_dbc", worst_thd(results), "max")
    measure.print_figure("attack_us", max(attack) * 1e6 if attack else math.nan, "max")
    measure.print_figure("release_us", max(release) * 1e6 if release else 0.0, "max")
    measure.print_figure("wake_strong_us", strong["wake_s"] * 1e6, "max")
    measure.print_figure("strong_from_ready_max_mv", strong["from_ready_max_v"] * 1e3, "max")
    measure.print_figure("strong_steps_after_ready", strong["steps_after_ready"], "max")
    print(f"strong_out_mv = {strong['out_v'] * 1e3:.1f}")
    print(f"strong_code = {strong['code']}")
    print(f"strong_thd_dbc = {strong['thd_dbc']:.2f}")
    print(f"strong_current_ua = {strong['current_a'] * 1e6:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
