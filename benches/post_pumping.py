"""Floating-gate DC of stage 3 before and after a clipped acquire, from benches/pumping.sp."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
BEFORE_S = (12e-6, 20e-6)
AFTER_S = (52e-6, 60e-6)
GATES = ("fcp", "fcn", "fop", "fon", "fvp", "fvn")


def gate_shifts(path):
    """DC of each floating gate over whole IF periods before and after the clipped drive, in volts."""
    names = ["v(outp)", "v(outn)"] + [f"v(xdut.{gate})" for gate in GATES]
    time, data = measure.read_wrdata(path, names)
    shifts = {}
    for name in names:
        _, _, before = measure.fundamental(time, data[name], IF_HZ, *BEFORE_S)
        _, _, after = measure.fundamental(time, data[name], IF_HZ, *AFTER_S)
        shifts[name] = (before, after)
    return shifts


def main(folder):
    shifts = gate_shifts(Path(folder) / "pumping.dat")
    worst = 0.0
    for name, (before, after) in shifts.items():
        label = name[2:-1].replace("xdut.", "")
        print(f"{label}_before_mv = {before * 1e3:.1f}")
        print(f"{label}_after_mv = {after * 1e3:.1f}")
        if label in GATES:
            worst = max(worst, abs(after - before))
    measure.print_figure("gate_shift_mv", worst * 1e3, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
