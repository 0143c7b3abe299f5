"""The controller through the kit's stock OpenROAD flow on sky130hd, slow and fast corners."""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = Path("logs") / "sky130hd" / "sulag_ctrl" / "base"

# METRICS READ
ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"


def metric(path, key):
    """One number from a flow metrics file; a missing file or key raises."""
    data = json.loads(Path(path).read_text())
    if key not in data:
        raise KeyError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def figures(work):
    """Routing violations and worst setup and hold slack of a finished flow in work."""
    logs = Path(work) / LOGS
    violations = sum(metric(logs / "5_2_route.json", key) for key in ROUTE_KEYS)
    return {
        "violations": violations,
        "setup_slack_ns": metric(logs / "6_report.json", SETUP_KEY),
        "hold_slack_ns": metric(logs / "6_report.json", HOLD_KEY),
    }


def run_flow(work):
    flow = Path(os.environ["FLOW_HOME"])
    env = dict(os.environ, SULAG_ROOT=str(ROOT))
    command = ["make", "-C", str(flow), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow}", "NUM_CORES=1"]
    with open(Path(work) / "flow.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the flow stopped with status {result.returncode}, see {work}/flow.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    values = figures(work)
    print(f"violations = {values['violations']:.0f}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4g}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
