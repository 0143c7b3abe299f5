"""Wake-up figures from the three wake-ups that benches/wake.sp runs in sequence."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
SETTLE_S = 40e-6
PHASES = (0, 45, 90)
WINDOW_V = (0.150, 1.0)
NAMES = ["out", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]


def enable_spans(time, enable, threshold):
    """(rise, fall) times of every high span of en; a span still high at the end ends there."""
    high = enable > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = [float(time[i + 1]) for i in edges if not high[i]]
    falls = [float(time[i + 1]) for i in edges if high[i]]
    spans = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        spans.append((rise, later[0] if later else float(time[-1])))
    return spans


def ready_time(time, out, ready_at, fall):
    """ready_at if the output is inside the window over the two IF periods after it.

    A ready that rises with the output outside the window, or too close to
    fall to measure, is a false ready and gives infinity.
    """
    check_end = ready_at + 2 / IF_HZ
    if check_end > fall:
        return float("inf")
    amplitude, _, _ = measure.fundamental(time, out, IF_HZ, ready_at, check_end)
    if not WINDOW_V[0] <= amplitude <= WINDOW_V[1]:
        return float("inf")
    return ready_at


def wake_figures(time, data, rise, fall, vdd):
    """Enable-to-ready time and the settled output of the wake-up from rise to fall."""
    threshold = vdd / 2
    span = (time >= rise) & (time < fall)
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    ready_times = time[span][data["v(ready)"][span] > threshold]
    wake_s = float("inf")
    if ready_times.size:
        wake_s = ready_time(time, data["out"], float(ready_times[0]), fall) - rise
    result = measure.plateaus(
        time[span], data["out"][span], data["v(ready)"][span], code[span], [rise], IF_HZ, SETTLE_S,
        window=WINDOW_V, threshold=threshold)[0]
    out_v = result["amplitude"] if result["settled"] else float("nan")
    return wake_s, out_v, result["dc"], result["code"]


def main(folder, vdd):
    time, data = measure.read_wrdata(Path(folder) / "wake.dat", NAMES)
    spans = enable_spans(time, data["v(en)"], vdd / 2)
    if len(spans) != len(PHASES):
        raise ValueError(f"expected {len(PHASES)} wake-ups, found {len(spans)}")
    for angle, (rise, fall) in zip(PHASES, spans):
        wake_s, out_v, dc_v, code = wake_figures(time, data, rise, fall, vdd)
        measure.print_figure("wake_us", wake_s * 1e6, "max")
        measure.print_figure("out_mv", out_v * 1e3, "min")
        print(f"wake_phase{angle}_us = {wake_s * 1e6:.2f}")
        print(f"out_phase{angle}_mv = {out_v * 1e3:.1f}")
        print(f"out_dc_phase{angle}_mv = {dc_v * 1e3:.2f}")
        print(f"code_phase{angle} = {code}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
