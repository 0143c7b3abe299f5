"""Output from ready on in the two wake-ups that benches/ready.sp runs, at 5 mV and at 300 mV."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from post_wake import enable_spans

IF_HZ = 500e3
INPUTS_MV = (5, 300)
NAMES = ["out", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]


def main(folder, vdd):
    time, data = measure.read_wrdata(Path(folder) / "ready.dat", NAMES)
    threshold = vdd / 2
    spans = enable_spans(time, data["v(en)"], threshold)
    if len(spans) != len(INPUTS_MV):
        raise ValueError(f"expected {len(INPUTS_MV)} wake-ups, found {len(spans)}")
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    lows, highs, counts = [], [], []
    for input_mv, (rise, fall) in zip(INPUTS_MV, spans):
        ready_s, low, high, steps = measure.after_ready(
            time, data["out"], data["v(ready)"], code, rise, fall, IF_HZ, threshold=threshold)
        lows.append(low)
        highs.append(high)
        counts.append(steps)
        at_ready = code[time >= rise + ready_s][0] if math.isfinite(ready_s) else -1
        print(f"in{input_mv}_ready_us = {ready_s * 1e6:.2f}")
        print(f"in{input_mv}_from_ready_min_mv = {low * 1e3:.1f}")
        print(f"in{input_mv}_from_ready_max_mv = {high * 1e3:.1f}")
        print(f"in{input_mv}_code_at_ready = {at_ready}")
        print(f"in{input_mv}_steps_after_ready = {steps}")
        print(f"in{input_mv}_code_at_end = {code[time < fall][-1]}")
    # A wake-up that never became ready fails both figures
    missing = any(math.isnan(value) for value in lows + highs)
    measure.print_figure("out_min_mv", math.nan if missing else min(lows) * 1e3, "min")
    measure.print_figure("out_max_mv", math.nan if missing else max(highs) * 1e3, "max")
    measure.print_figure("steps_after_ready", math.nan if missing else max(counts), "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
