"""Wake-up figures from the three IF phases that benches/wake.sp writes."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

IF_HZ = 500e3
SETTLE_S = 40e-6
VOLTS = 1.0


def wake_figures(path, vdd):
    """Enable-to-ready time and the settled output of one wake-up run."""
    names = ["out", "v(en)", "v(ready)", "v(gain_code2)", "v(gain_code1)", "v(gain_code0)"]
    time, data = measure.read_wrdata(path, names)
    threshold = vdd / 2
    enabled = time[data["v(en)"] > threshold]
    ready = time[data["v(ready)"] > threshold]
    if enabled.size == 0:
        raise ValueError(f"{path}: en never rises")
    t_en = enabled[0]
    wake_s = ready[0] - t_en if ready.size and ready[0] > t_en else float("inf")

    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], threshold)
    result = measure.plateaus(
        time, data["out"], data["v(ready)"], code, [t_en], IF_HZ, SETTLE_S,
        window=(0.150, 1.0), threshold=threshold)[0]
    out_v = result["amplitude"] if result["settled"] else float("nan")
    return wake_s, out_v, result["dc"], result["code"]


def main(folder, vdd):
    for angle in (0, 45, 90):
        wake_s, out_v, dc_v, code = wake_figures(Path(folder) / f"wake_{angle}.dat", vdd)
        measure.print_figure("wake_us", wake_s * 1e6, "max")
        measure.print_figure("out_mv", out_v * 1e3, "min")
        print(f"out_dc_mv = {dc_v * 1e3:.2f}")
        print(f"code_phase{angle} = {code}")


if __name__ == "__main__":
    import os
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
