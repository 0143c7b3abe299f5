"""Gain, distortion, follower headroom and bias saturation from the runs of benches/thd.sp."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
WINDOW_S = (16e-6, 24e-6)
TARGET_V = 0.8
CODES = range(7)
COLUMNS = ["in", "mid1", "mid2", "out", "v(outp)", "v(xdut.o1p)", "v(xdut.o2p)",
           "v(xdut.xstage1.dvp)", "v(xdut.xstage2.dvp)", "v(xdut.xstage3.dvp)"]
STAGES = (1, 2, 3)
REPLICAS = [f"{device}{stage}_{value}" for device in ("cs", "fv") for stage in STAGES for value in ("id", "gm")]
SATURATION_NAMES = {
    "cancel_vsd": "cancel_stage{stage}_vsd_mv",
    "cancel_vstar": "cancel_stage{stage}_vstar_mv",
    "fvb": "fvb_stage{stage}_mv",
    "sink_vds": "fvb_sink_stage{stage}_vds_mv",
    "sink_vstar": "fvb_sink_stage{stage}_vstar_mv",
}


def code_figures(path):
    """Output amplitude, gain and cumulative THD after each stage for one code."""
    time, data = measure.read_wrdata(path, COLUMNS)
    start, stop = WINDOW_S
    amp_in, _, _ = measure.fundamental(time, data["in"], IF_HZ, start, stop)
    amp_out, _, _ = measure.fundamental(time, data["out"], IF_HZ, start, stop)
    stages = [measure.thd(time, data[name], IF_HZ, start, stop)[0]
              for name in ("mid1", "mid2", "out")]
    return time, data, amp_out, 20 * math.log10(amp_out / amp_in), stages


def headroom(time, data, vdd):
    """Least drain-source voltage of each follower device at the signal peaks, per stage."""
    start, stop = WINDOW_S
    span = (time >= start) & (time <= stop)
    result = {}
    for stage, out in ((1, "v(xdut.o1p)"), (2, "v(xdut.o2p)"), (3, "v(outp)")):
        output = data[out][span]
        drain = data[f"v(xdut.xstage{stage}.dvp)"][span]
        result[stage] = (np.min(output - drain), np.min(vdd - output), np.min(output))
    return result


def saturation(folder, vdd):
    """Least Vds of each cancellation source and fvb sink at code 0 beside its V* = 2 ID/gm, in volts.

    The cancellation sources are read on both sides of each stage, the sinks
    at fvb, whose stage-1 sink sits on its degeneration node sfv.
    """
    _, replicas = measure.read_wrdata(Path(folder) / "thd_op.dat", REPLICAS)
    names = [f"v(xdut.xstage{stage}.{node})" for stage in STAGES for node in ("dbp", "dbn", "fvb")]
    time, data = measure.read_wrdata(Path(folder) / "thd_bias.dat", names + ["v(xdut.xstage1.sfv)"])
    start, stop = WINDOW_S
    span = (time >= start) & (time <= stop)
    if not np.any(span):
        raise ValueError(f"no samples from {start:g} to {stop:g} s")
    result = {}
    for stage in STAGES:
        vstar = {}
        for device in ("cs", "fv"):
            current = abs(replicas[f"{device}{stage}_id"][0])
            gm = replicas[f"{device}{stage}_gm"][0]
            if not (current > 0 and gm > 0):
                raise ValueError(f"replica {device}{stage} carries no current")
            vstar[device] = 2 * current / gm
        drains = np.maximum(data[f"v(xdut.xstage{stage}.dbp)"], data[f"v(xdut.xstage{stage}.dbn)"])
        fvb = data[f"v(xdut.xstage{stage}.fvb)"]
        source = data["v(xdut.xstage1.sfv)"] if stage == 1 else 0.0
        result[stage] = {
            "cancel_vsd": float(np.min(vdd - drains[span])),
            "cancel_vstar": vstar["cs"],
            "fvb": float(np.min(fvb[span])),
            "sink_vds": float(np.min((fvb - source)[span])),
            "sink_vstar": vstar["fv"],
        }
    return result


def saturation_margin(figures):
    """Least Vds minus V* over every device in the figures of saturation()."""
    return min(min(values["cancel_vsd"] - values["cancel_vstar"], values["sink_vds"] - values["sink_vstar"])
               for values in figures.values())


def main(folder, vdd):
    gains = []
    worst = -math.inf
    for code in CODES:
        time, data, amp_out, gain_db, stages = code_figures(Path(folder) / f"thd_{code}.dat")
        gains.append(gain_db)
        # A THD taken far from 800 mV would not be the row's figure.
        level_ok = abs(amp_out / TARGET_V - 1) < 0.2
        total = stages[-1] if level_ok else math.inf
        worst = max(worst, total)
        print(f"out_code{code}_mv = {amp_out * 1e3:.1f}")
        print(f"gain_code{code}_db = {gain_db:.3f}")
        measure.print_figure(f"thd_code{code}_dbc", total, "max")
        for stage, value in zip((1, 2, 3), stages):
            print(f"thd_code{code}_after_stage{stage}_dbc = {value:.2f}")
        if code == 0:
            for stage, (m1v, m4v, m2v) in headroom(time, data, vdd).items():
                print(f"headroom_stage{stage}_m1v_mv = {m1v * 1e3:.1f}")
                print(f"headroom_stage{stage}_m4v_mv = {m4v * 1e3:.1f}")
                print(f"headroom_stage{stage}_m2v_mv = {m2v * 1e3:.1f}")
            figures = saturation(folder, vdd)
            for stage, values in figures.items():
                for key, name in SATURATION_NAMES.items():
                    print(f"{name.format(stage=stage)} = {values[key] * 1e3:.1f}")
            measure.print_figure("cancel_fvb_sat_margin_mv", saturation_margin(figures) * 1e3, "min")
    steps = [later - earlier - 10 for earlier, later in zip(gains, gains[1:])]
    for code, error in enumerate(steps, start=1):
        print(f"step_error_code{code}_db = {error:.3f}")
    print(f"step_error_worst_db = {max(abs(error) for error in steps):.3f}")
    errors = [gain - 10 * code for code, gain in zip(CODES, gains)]
    measure.print_figure("gain_error_worst_db", max(abs(error) for error in errors), "max")
    measure.print_figure("thd_worst_dbc", worst, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
