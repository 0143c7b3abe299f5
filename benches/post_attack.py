"""Attack from the top of the window, from the run that benches/attack.sp writes."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import post_loop

IF_HZ = 500e3
WINDOW_V = post_loop.WINDOW_V
BIG_RATIO = 2.0         # a 10 dB rise is 3.16, a 1.5 dB rise 1.19
HELD_S = 8e-6           # ready held this long before a rise, and its plateau's span
GLITCH_S = 0.1e-6       # a code held shorter is a bit skew of the bridges
CALLED_FOR = 1.03       # output over its plateau before the rise that justifies a step
DECISION_S = 4e-6       # the comparator samples behind a code change
NAMES = ["out", "v(env)", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]


def code_changes(time, code, start, stop):
    """(time, code) of each code change within (start, stop], a code held under GLITCH_S
    counting as none."""
    span = (time > start) & (time <= stop)
    t, c = time[span], code[span]
    if t.size == 0:
        return []
    held = [(t[0], c[0])]
    edges = np.flatnonzero(np.diff(c) != 0) + 1
    bounds = list(edges) + [t.size]
    for begin, end in zip(bounds[:-1], bounds[1:]):
        last = t[end] if end < t.size else stop
        if last - t[begin] >= GLITCH_S and c[begin] != held[-1][1]:
            held.append((float(t[begin]), int(c[begin])))
    return held[1:]


def false_steps(changes, code_before, ends, env, out_before):
    """Steps that the output did not call for: a step up, or a step down after the first
    with the output no higher than CALLED_FOR times its plateau before the rise in the
    DECISION_S before the change."""
    count = 0
    previous = code_before
    for index, (moment, value) in enumerate(changes):
        window = (ends > moment - DECISION_S) & (ends <= moment)
        level = float(np.max(env[window])) if np.any(window) else math.inf
        if value > previous or (index > 0 and level <= CALLED_FOR * out_before):
            count += 1
        previous = value
    return count


def attack_figures(path, vdd):
    """For each 10 dB rise: output and code before it, attack, code steps and false steps
    up to the next input step. The output before a rise is taken over HELD_S, or from the
    last code change if that came later. A rise must come with ready high; where it does
    not, the run did not test what it claims and that rise's figures are infinite."""
    time, data = measure.read_wrdata(path, NAMES)
    threshold = vdd / 2
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    steps = post_loop.step_times(time, data["v(env)"])
    ratios = [np.interp(step + 1e-6, time, data["v(env)"])
              / max(np.interp(step - 1e-6, time, data["v(env)"]), 1e-12) for step in steps]
    if any(ratio < 1 for ratio in ratios):
        raise ValueError(f"{path}: an input step is not a rise")
    rises = [step for step, ratio in zip(steps, ratios) if ratio > BIG_RATIO]
    if not rises:
        raise ValueError(f"{path}: no 10 dB rise found")
    ends, env = measure.envelope(time, data["out"], IF_HZ)
    results = []
    for rise in rises:
        held = (time > rise - HELD_S) & (time <= rise)
        valid = bool(np.all(data["v(ready)"][held] > threshold))
        later = [step for step in steps if step > rise]
        stop = later[0] if later else float(time[-1])
        changed = code_changes(time, code, rise - HELD_S, rise)
        start = changed[-1][0] if changed else rise - HELD_S
        before = (ends > start + 1 / IF_HZ) & (ends <= rise)
        if not np.any(before):
            before = (ends > rise - 1 / IF_HZ) & (ends <= rise)
        if not np.any(before):
            raise ValueError(f"{path}: no output period before the rise at {rise * 1e6:.1f} us")
        out_before = float(np.median(env[before]))
        code_before = int(code[time <= rise][-1])
        changes = code_changes(time, code, rise, stop)
        delay = measure.time_to_window(ends, env, rise, stop, *WINDOW_V)
        results.append({"rise_s": rise, "out_before_v": out_before,
                        "code_before": code_before,
                        "attack_s": delay if valid else math.inf,
                        "steps": len(changes) if valid else math.inf,
                        "false_steps": false_steps(changes, code_before, ends, env, out_before)
                        if valid else math.inf})
    return results


def main(folder, vdd):
    results = attack_figures(Path(folder) / "attack.dat", vdd)
    for index, result in enumerate(results):
        print(f"rise{index}_out_before_mv = {result['out_before_v'] * 1e3:.1f}")
        print(f"rise{index}_code_before = {result['code_before']}")
        print(f"rise{index}_attack_us = {result['attack_s'] * 1e6:.2f}")
        print(f"rise{index}_steps = {result['steps']}")
        print(f"rise{index}_false_steps = {result['false_steps']}")
    print(f"steps_max = {max(r['steps'] for r in results)}")
    measure.print_figure("attack_us", max(r["attack_s"] for r in results) * 1e6, "max")
    measure.print_figure("false_steps", max(r["false_steps"] for r in results), "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
