"""Wake-up and settled amplitudes from the run that benches/edge.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import post_loop


def main(folder, vdd):
    results, _, _, wake = post_loop.loop_figures(Path(folder) / "edge.dat", vdd)
    post_loop.print_plateaus(results)
    measure.print_figure("wake_us", wake["wake_s"] * 1e6, "max")
    print(f"wake_out_mv = {wake['out_v'] * 1e3:.1f}")
    print(f"wake_code = {wake['code']}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
