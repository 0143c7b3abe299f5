"""Stage 3's clip and overload margins over the high trip, from the clip.dat and high.txt of benches/thresholds.sp."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

CLIP_S = (405e-6, 425e-6)
NO_TRIP_MV = 9999


def high_trip_mv(path):
    """The high trip that the deck printed, in mV; the deck's 9999 means it never tripped."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    match = re.fullmatch(r"\s*high_mv\s*=\s*([-+0-9.eE]+)\s*", lines[-1]) if lines else None
    if match is None:
        raise ValueError(f"{path}: no high_mv line")
    return float(match.group(1))


def clip_margin(folder):
    """Lower of the two output crests in the clip window, and its ratio to the high trip."""
    time, data = measure.read_wrdata(Path(folder) / "clip.dat", ["clipped"])
    span = (time >= CLIP_S[0]) & (time <= CLIP_S[1])
    if np.count_nonzero(span) < 10:
        raise ValueError("fewer than 10 samples in the clip window")
    crest = min(float(np.max(data["clipped"][span])), -float(np.min(data["clipped"][span])))
    high = high_trip_mv(Path(folder) / "high.txt")
    margin = crest * 1e3 / high if 0 < high < NO_TRIP_MV else math.nan
    return crest * 1e3, margin


def overload_margin(folder):
    """Second detector's mean det3 - base3 on the clipped stage 3, and its ratio to th_high - base."""
    time, data = measure.read_wrdata(Path(folder) / "clip.dat", ["reading", "trip"])
    span = (time >= CLIP_S[0]) & (time <= CLIP_S[1])
    if np.count_nonzero(span) < 10:
        raise ValueError("fewer than 10 samples in the clip window")
    reading = float(np.mean(data["reading"][span]))
    trip = float(np.mean(data["trip"][span]))
    margin = reading / trip if trip > 0 else math.nan
    return reading * 1e3, trip * 1e3, margin


def main(folder):
    clip_mv, margin = clip_margin(folder)
    print(f"clip_mv = {clip_mv:.1f}")
    measure.print_figure("clip_margin", margin, "min")
    reading_mv, trip_mv, overload = overload_margin(folder)
    print(f"overload_reading_mv = {reading_mv:.1f}")
    print(f"overload_trip_mv = {trip_mv:.1f}")
    measure.print_figure("overload_margin", overload, "min")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
