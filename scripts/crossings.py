"""Each block's shortest bench at the crossings of the specification's ranges, stage 1 extracted, outside CI."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "build" / "crossings.toml"

# Slow and cold, fast and hot at low supply, and passives against transistors
CORNERS = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
"""

# Stages by their distortion bench, detector, comparators and ladder by the
# thresholds bench at the nominal seed, bias by the start-up bench.
BENCHES = """
[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "python3 benches/post_thd.py"

[[bench]]
name = "thresholds"
deck = "benches/thresholds.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 benches/post_startup.py"

[[bench]]
name = "stage1"
deck = "benches/stage1.sp"
post = "python3 benches/post_stage1.py"
"""


def main():
    CONFIG.parent.mkdir(exist_ok=True)
    CONFIG.write_text(f'''kind = "models"
kit = "sky130"
name = "crossings"

[models]
no_liberty = "the crossings are judged from the project's own benches"

[library]
cells = ["sulag_stage1", "sulag_stage", "sulag_detector", "sulag_comparator", "sulag_bias"]
schematic = "spice/{{cell}}.spice"

[[cell]]
name = "sulag_stage1"
layout = "build/layout/sulag_stage1.gds"
parasitics = "c"
{CORNERS}{BENCHES}''')
    corners = [line.split('"')[1] for line in CORNERS.splitlines() if line.startswith("name")]
    benches = [line.split('"')[1] for line in BENCHES.splitlines() if line.startswith("name")]
    failed = 0
    log = open(ROOT / "build" / "crossings.log", "w")
    for bench in benches:
        result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench,
                                 "--corner", ",".join(corners), "--samples", "0", "-j", "1"],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout + result.stderr, flush=True)
        log.write(result.stdout + result.stderr)
        failed |= result.returncode != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
