"""Output figures of the two wake-ups that benches/common.sp runs with the IF common mode off vcm."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from post_wake import enable_spans

IF_HZ = 500e3
SETTLE_S = 40e-6
WINDOW_V = (0.150, 1.0)
OFFSETS_MV = (10, -10)
NAMES = ["out", "offset", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]


def span_figures(time, data, rise, fall, vdd):
    """Settled output and the lowest and highest per-period output from ready to fall.

    A span in which ready never rises, or rises less than two IF periods
    before fall, gives NaN for the output from ready on, and an unsettled
    plateau gives NaN for the settled output.
    """
    threshold = vdd / 2
    span = (time >= rise) & (time < fall)
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    result = measure.plateaus(
        time[span], data["out"][span], data["v(ready)"][span], code[span], [rise], IF_HZ, SETTLE_S,
        window=WINDOW_V, threshold=threshold)[0]
    settled_v = result["amplitude"] if result["settled"] else math.nan

    ready_s, low_v, high_v, _ = measure.after_ready(
        time, data["out"], data["v(ready)"], code, rise, fall, IF_HZ, threshold=threshold)
    offset_v = float(np.mean(data["offset"][span]))
    return {"settled": settled_v, "low": low_v, "high": high_v, "ready_s": ready_s,
            "code": result["code"], "dc": result["dc"], "offset": offset_v}


def worst(figures):
    """Lowest and highest output over every span; NaN if any figure is missing."""
    values = [f[key] for f in figures for key in ("settled", "low", "high")]
    if not values or any(math.isnan(v) for v in values):
        return math.nan, math.nan
    return min(values), max(values)


def main(folder, vdd):
    time, data = measure.read_wrdata(Path(folder) / "common.dat", NAMES)
    spans = enable_spans(time, data["v(en)"], vdd / 2)
    if len(spans) != len(OFFSETS_MV):
        raise ValueError(f"expected {len(OFFSETS_MV)} wake-ups, found {len(spans)}")
    figures = []
    for offset_mv, (rise, fall) in zip(OFFSETS_MV, spans):
        f = span_figures(time, data, rise, fall, vdd)
        figures.append(f)
        tag = f"cm{'plus' if offset_mv > 0 else 'minus'}{abs(offset_mv)}"
        print(f"{tag}_ready_us = {f['ready_s'] * 1e6:.2f}")
        print(f"{tag}_settled_mv = {f['settled'] * 1e3:.1f}")
        print(f"{tag}_from_ready_min_mv = {f['low'] * 1e3:.1f}")
        print(f"{tag}_from_ready_max_mv = {f['high'] * 1e3:.1f}")
        print(f"{tag}_code = {f['code']}")
        print(f"{tag}_out_dc_mv = {f['dc'] * 1e3:.2f}")
        print(f"{tag}_pin_offset_mv = {f['offset'] * 1e3:.2f}")
    low, high = worst(figures)
    measure.print_figure("out_min_mv", low * 1e3, "min")
    measure.print_figure("out_max_mv", high * 1e3, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
