"""Start-up settling from the ramped-supply run of benches/startup.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

RELEASE_S = 20e-6
END_S = 40e-6
# Supply currents that are bias alone; the detector's and the comparators'
# also follow their signals, so their bias lines are judged instead.
CURRENTS = ("stage1", "stage2", "stage3", "bias")
OTHERS = ("detector", "comparator")
# 2 mV on a PMOS bias diode's gate is 5 % of its current up to gm/ID 25. The
# lines are averaged over one clock period, since the detector's charger
# kicks its line for a few nanoseconds at each crest.
LINES = ("v(xdut.ib1)", "v(xdut.ib2)", "v(xdut.ib3)", "v(xdut.ibdet)", "v(xdut.ibch)", "v(xdut.ibcl)")
LINE_BAND_V = 0.002
LEVELS = ("out1", "out2", "out3", "r2cm1", "r2cm2", "r2cm3")
R1 = ("r1_stage1", "r1_stage2", "r1_stage3")
MAX_OFFSET_V = 0.1


def main(folder):
    time, data = measure.read_wrdata(Path(folder) / "startup.dat",
                                     CURRENTS + OTHERS + LEVELS + R1 + LINES + ("v(xdut.vxcm)",))
    # An R2 common mode that settles far from the CMFB reference is not
    # regulated at all, so it counts as never settled.
    reference = data["v(xdut.vxcm)"][-1]
    worst = 0.0
    for name in CURRENTS:
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, 0.05, relative=True)
        measure.print_figure(f"{name}_current_settle_us", value * 1e6, "max")
        worst = max(worst, value)
    for name in LINES:
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, LINE_BAND_V, average=1e-6)
        label = name[len("v(xdut."):-1]
        measure.print_figure(f"{label}_line_settle_us", value * 1e6, "max")
        worst = max(worst, value)
    for name in OTHERS:
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, 0.05, relative=True)
        print(f"{name}_supply_settle_us = {value * 1e6:.2f}")
    for name in LEVELS:
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, 0.020)
        if name.startswith("r2cm"):
            offset = data[name][-1] - reference
            print(f"{name}_offset_mv = {offset * 1e3:.1f}")
            if abs(offset) > MAX_OFFSET_V:
                value = math.inf
        measure.print_figure(f"{name}_cm_settle_us", value * 1e6, "max")
        worst = max(worst, value)
    for name in R1:
        print(f"{name}_ua = {data[name][-1] * 1e6:.3f}")
    measure.print_figure("settle_us", worst * 1e6, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
