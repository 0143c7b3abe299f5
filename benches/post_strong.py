"""Wake-up at 300 mV from benches/strong.sp: time to ready, settled output, THD and current."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import post_wake

IF_HZ = 500e3
SETTLE_S = 40e-6
NAMES = post_wake.NAMES + ["supply"]


def strong_figures(path, vdd):
    time, data = measure.read_wrdata(path, NAMES)
    spans = post_wake.enable_spans(time, data["v(en)"], vdd / 2)
    if len(spans) != 1:
        raise ValueError(f"{path}: expected one wake-up, found {len(spans)}")
    rise, fall = spans[0]
    wake_s, out_v, _, code = post_wake.wake_figures(time, data, rise, fall, vdd)
    start = fall - SETTLE_S
    total, _ = measure.thd(time, data["out"], IF_HZ, start, fall)
    span = (time >= start) & (time <= fall)
    current = float(np.mean(data["supply"][span]))
    inside = 0.150 <= out_v <= 1.0
    return {"wake_s": wake_s if inside else float("inf"), "out_v": out_v, "code": code,
            "thd_dbc": total, "current_a": current}


def main(folder, vdd):
    figures = strong_figures(Path(folder) / "strong.dat", vdd)
    measure.print_figure("wake_us", figures["wake_s"] * 1e6, "max")
    print(f"out_mv = {figures['out_v'] * 1e3:.1f}")
    print(f"code = {figures['code']}")
    print(f"thd_dbc = {figures['thd_dbc']:.2f}")
    print(f"current_ua = {figures['current_a'] * 1e6:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
