"""Start-up settling from the ramped-supply run of benches/startup.sp."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

RELEASE_S = 20e-6
END_S = 40e-6
CURRENTS = ("stage1", "stage2", "stage3", "detector", "comparator", "bias")
LEVELS = ("out1", "out2", "out3", "r2cm1", "r2cm2", "r2cm3")
R1 = ("r1_stage1", "r1_stage2", "r1_stage3")


def main(folder):
    time, data = measure.read_wrdata(Path(folder) / "startup.dat", CURRENTS + LEVELS + R1 + ("v(xdut.vxcm)",))
    # The R2 common modes must settle at the CMFB target, not just anywhere.
    target = data["v(xdut.vxcm)"][-1]
    worst = 0.0
    for name in CURRENTS:
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, 0.05, relative=True)
        measure.print_figure(f"{name}_current_settle_us", value * 1e6, "max")
        worst = max(worst, value)
    for name in LEVELS:
        aim = target if name.startswith("r2cm") else None
        value = measure.settle_time(time, data[name], RELEASE_S, END_S, 0.020, target=aim)
        measure.print_figure(f"{name}_cm_settle_us", value * 1e6, "max")
        worst = max(worst, value)
    for name in R1:
        print(f"{name}_ua = {data[name][-1] * 1e6:.3f}")
    measure.print_figure("settle_us", worst * 1e6, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
