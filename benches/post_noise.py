"""Largest input-referred noise contributions from the summary that benches/noise.sp prints."""
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PREFIX = "inoise_total"
# MOS list their noise sources after a dot, resistors after an underscore.
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$")
SHOWN = 6


def read_summary(path):
    """Every 'name = value' line of an ngspice print; raise on anything else that is not blank."""
    values = {}
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line: {text!r}")
        values[match.group(1)] = float(match.group(2))
    if "inoise_total" not in values:
        raise ValueError(f"{path}: no inoise_total")
    return values


def contributions(values):
    """Each device's input-referred noise, largest first, leaving out the parts it also lists."""
    devices = {name[len(PREFIX):]: value for name, value in values.items()
               if name.startswith(PREFIX) and len(name) > len(PREFIX) and not PART.search(name)}
    return sorted(devices.items(), key=lambda item: item[1], reverse=True)


def main(folder):
    values = read_summary(Path(folder) / "noise_parts.txt")
    total = values["inoise_total"]
    for rank, (device, value) in enumerate(contributions(values)[:SHOWN], start=1):
        label = re.sub(r"[^a-z0-9]+", "_", device.lower()).strip("_")
        print(f"noise_rank{rank}_{label}_pct = {100 * (value / total) ** 2:.1f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
