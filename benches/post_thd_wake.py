"""THD at codes 0 and 1 after the wake-up of benches/thd_wake.sp."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
TARGET_V = 0.8
# Ten IF periods from 10 us into each code's 30 us hold.
WINDOWS_S = {0: (26.5e-6, 46.5e-6), 1: (57e-6, 77e-6)}


def code_figures(time, out, code):
    """Output amplitude and THD of one code's window."""
    start, stop = WINDOWS_S[code]
    total, amplitudes = measure.thd(time, out, IF_HZ, start, stop)
    return amplitudes[1], total


def main(folder):
    time, data = measure.read_wrdata(Path(folder) / "thd_wake.dat", ["out"])
    worst = -math.inf
    for code in WINDOWS_S:
        amplitude, total = code_figures(time, data["out"], code)
        # A THD taken far from 800 mV would not be the row's figure.
        if abs(amplitude / TARGET_V - 1) >= 0.2:
            total = math.inf
        worst = max(worst, total)
        print(f"out_code{code}_mv = {amplitude * 1e3:.1f}")
        measure.print_figure(f"thd_code{code}_dbc", total, "max")
    measure.print_figure("thd_worst_dbc", worst, "max")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
