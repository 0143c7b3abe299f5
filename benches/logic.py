"""Reset test of the controller in Icarus: output bits that are X or Z in the controller bench."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "ctrl_tb.sv", ROOT / "rtl" / "sulag_ctrl.sv"]
FINISHED = "ctrl_tb finished"


def unknown_outputs(log):
    """The bench's count of unknown output bits; a bench that did not finish, or no count, raises."""
    if FINISHED not in log.splitlines():
        raise ValueError("the controller bench did not finish")
    counts = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(counts)}")
    return int(counts[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    image = folder / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ctrl_tb", "-o", str(image),
                    *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "ctrl_tb.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp stopped with status {result.returncode}")
    print(f"unknown_outputs = {unknown_outputs(log)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
