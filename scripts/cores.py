"""Cores that run side by side at full speed, for signoff run -j."""
import math
import os
import subprocess
import sys
import time

SPIN = "n = 0\nfor i in range(12_000_000):\n    n += i\n"


SHARED_SLOWDOWN = 1.5    # bench minutes are twice the slowest run
TRIES = 3


def usable(alone_s, together_s, reported):
    """Runs to start side by side, from one spin alone against `reported` spins.

    Where the reported spins together take at most SHARED_SLOWDOWN times one
    alone, every reported core is used: each run slows a little, but the
    machine gets through more runs. A machine that reports more cores than it
    runs at once stretches the spins further, so the ratio of the two times
    scales the count.
    """
    if reported < 1:
        raise ValueError(f"reported cores must be 1 or more, got {reported}")
    if not (alone_s > 0 and together_s > 0) or not math.isfinite(alone_s + together_s):
        raise ValueError(f"spin times must be positive, got {alone_s} and {together_s}")
    if together_s <= SHARED_SLOWDOWN * alone_s:
        return reported
    return max(1, min(reported, math.floor(reported * alone_s / together_s + 0.5)))


def spin(count):
    """Wall time of `count` spins started together."""
    start = time.perf_counter()
    children = [subprocess.Popen([sys.executable, "-c", SPIN]) for _ in range(count)]
    codes = [child.wait() for child in children]
    if any(codes):
        raise RuntimeError(f"a spin process failed: exit codes {codes}")
    return time.perf_counter() - start


def main():
    # A passing load on the machine only lengthens a spin, so each time is
    # the least of TRIES.
    reported = len(os.sched_getaffinity(0))
    alone = min(spin(1) for _ in range(TRIES))
    together = min(spin(reported) for _ in range(TRIES))
    cores = usable(alone, together, reported)
    print(f"cores: {reported} reported, one spin {alone:.2f} s alone and "
          f"{together:.2f} s with {reported} side by side, {cores} usable", file=sys.stderr)
    print(cores)


if __name__ == "__main__":
    main()
