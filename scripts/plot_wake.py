"""Output envelope and gain code of the first wake-up of a wake run, as a small PNG."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

IF_HZ = 500e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wake.dat from a wake run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    names = ["out", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]
    time, data = measure.read_wrdata(args.data, names)
    first = time < 120e-6
    time = time[first]
    data = {name: values[first] for name, values in data.items()}
    ends, envelope = measure.envelope(time, data["out"], IF_HZ)
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], args.vdd / 2)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80)
    top.plot(ends * 1e6, envelope * 1e3)
    top.axhspan(150, 1000, color="0.9")
    top.set_ylabel("output, mV peak")
    bottom.step(time * 1e6, code, where="post")
    bottom.plot(time * 1e6, 6.5 * (data["v(ready)"] > args.vdd / 2), ":", label="ready")
    bottom.set_ylabel("gain code")
    bottom.set_xlabel("time, us")
    bottom.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
