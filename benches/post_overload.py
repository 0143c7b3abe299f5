"""The detector's reading of the whole chain clipped at codes 6 to 2, from the overload.dat of benches/overload.sp."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
# Code and the end of its plateau, en at 2 us; each window is the last 6 us
PLATEAUS = ((6, 36e-6), (5, 50e-6), (4, 64e-6), (3, 78e-6), (2, 92e-6))
WINDOW_S = 6e-6
NAMES = ["out", "reading", "trip", "v(above_high)"]


def plateau_readings(folder, vdd):
    """For each code: output fundamental and lower crest, det - base over
    th_high - base, and the share of the window with above_high asserted."""
    time, data = measure.read_wrdata(Path(folder) / "overload.dat", NAMES)
    results = []
    for code, end in PLATEAUS:
        span = (time >= end - WINDOW_S) & (time <= end)
        if np.count_nonzero(span) < 10:
            raise ValueError(f"fewer than 10 samples in the window of code {code}")
        amplitude, _, _ = measure.fundamental(time, data["out"], IF_HZ, end - WINDOW_S, end)
        crest = min(float(np.max(data["out"][span])), -float(np.min(data["out"][span])))
        reading = float(np.mean(data["reading"][span]))
        trip = float(np.mean(data["trip"][span]))
        margin = reading / trip if trip > 0 else math.nan
        tripped = float(np.mean(data["v(above_high)"][span] > vdd / 2))
        results.append((code, amplitude, crest, margin, tripped))
    return results


def main(folder, vdd):
    results = plateau_readings(folder, vdd)
    for code, amplitude, crest, margin, tripped in results:
        print(f"code{code}_out_mv = {amplitude * 1e3:.1f}")
        print(f"code{code}_crest_mv = {crest * 1e3:.1f}")
        print(f"code{code}_margin = {margin:.4f}")
        print(f"code{code}_above_high_share = {tripped:.3f}")
    # Code 6 is the acquire's; codes 5 to 2 follow the steps down
    margins = {result[0]: result[3] for result in results}
    measure.print_figure("chain_margin", margins[6], "min")
    lower = [margins[code] for code in (5, 4, 3, 2)]
    worst = math.nan if any(math.isnan(value) for value in lower) else min(lower)
    measure.print_figure("lower_codes_margin", worst, "min")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
