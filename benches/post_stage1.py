"""Gain, distortion and headroom of stage 1 from the two runs of benches/stage1.sp."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
WINDOW_S = (16e-6, 24e-6)
MUTED_S = (4e-6, 8e-6)
IDLE_S = (10e-6, 12e-6)
TARGET_V = 0.8
COLUMNS = ["source", "in", "out", "cf", "r2", "v(o1p)", "v(o1n)", "v(xdut.dvp)", "v(xdut.dvn)", "v(xdut.cfp)", "supply"]


def gain_figures(path):
    """Output amplitude, gain from the stage's own input, THD and input-node swing for one run."""
    time, data = measure.read_wrdata(path, COLUMNS)
    start, stop = WINDOW_S
    amp_in, _, _ = measure.fundamental(time, data["in"], IF_HZ, start, stop)
    amp_out, _, _ = measure.fundamental(time, data["out"], IF_HZ, start, stop)
    amp_cf, _, _ = measure.fundamental(time, data["cf"], IF_HZ, start, stop)
    total, _ = measure.thd(time, data["out"], IF_HZ, start, stop)
    node, _ = measure.thd(time, data["r2"], IF_HZ, start, stop)
    span = (time >= start) & (time <= stop)
    swing = np.ptp(data["v(xdut.cfp)"][span])
    headroom = min(np.min(data["v(o1p)"][span] - data["v(xdut.dvp)"][span]),
                   np.min(data["v(o1n)"][span] - data["v(xdut.dvn)"][span]))
    current = float(np.mean(data["supply"][span]))
    muted, _, _ = measure.fundamental(time, data["in"], IF_HZ, *MUTED_S)
    drive, _, _ = measure.fundamental(time, data["source"], IF_HZ, *MUTED_S)
    return {
        "out_mv": amp_out * 1e3,
        "gain": 20 * math.log10(amp_out / amp_in),
        "thd": total if abs(amp_out / TARGET_V - 1) < 0.1 else math.inf,
        "thd_r2": node,
        "cf_diff_mv": amp_cf * 1e3,
        "cf_swing_mv": swing * 1e3,
        "m1v_mv": headroom * 1e3,
        "supply_ua": current * 1e6,
        "mute_db": 20 * math.log10(drive / muted),
    }


def idle_current(path):
    """Mean supply current over the end of the run with no signal."""
    time, data = measure.read_wrdata(path, ["supply"])
    span = (time >= IDLE_S[0]) & (time <= IDLE_S[1])
    return float(np.mean(data["supply"][span]))


def main(folder):
    print(f"idle_ua = {idle_current(Path(folder) / 'stage1_idle.dat') * 1e6:.2f}")
    worst = -math.inf
    for gain in (0, 20):
        figures = gain_figures(Path(folder) / f"stage1_{gain}db.dat")
        print(f"out_{gain}db_mv = {figures['out_mv']:.1f}")
        print(f"gain_{gain}db = {figures['gain']:.3f}")
        print(f"gain_error_{gain}db = {figures['gain'] - gain:.3f}")
        measure.print_figure(f"thd_{gain}db_dbc", figures["thd"], "max")
        print(f"thd_r2_{gain}db_dbc = {figures['thd_r2']:.2f}")
        print(f"cf_diff_{gain}db_mv = {figures['cf_diff_mv']:.2f}")
        print(f"cf_swing_{gain}db_mv = {figures['cf_swing_mv']:.1f}")
        print(f"headroom_m1v_{gain}db_mv = {figures['m1v_mv']:.1f}")
        print(f"supply_{gain}db_ua = {figures['supply_ua']:.2f}")
        if gain == 0:
            print(f"mute_db = {figures['mute_db']:.2f}")
        worst = max(worst, figures["thd"])
    measure.print_figure("thd_worst_dbc", worst, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
