"""Phase margins estimated from the step responses that benches/loops.sp writes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

WIDTH_S = 1.5e-6
FIRST_S = 8e-6
SPACING_S = 3e-6
LOOPS = ("cf", "vf", "cm")
# Injection order of benches/loops.sp, last stage first
ORDER = ("vf3", "cm3", "cf3", "vf2", "cm2", "cf2", "vf1", "cm1", "cf1")
NAMES = {"cf": "cf_pm_deg", "vf": "vf_pm_deg", "cm": "cmfb_pm_deg"}


def code_margins(path):
    """Estimated phase margin of each loop of each stage, keyed (loop, stage)."""
    columns = list(ORDER)
    time, data = measure.read_wrdata(path, columns)
    margins = {}
    for index, column in enumerate(columns):
        t_step = FIRST_S + index * SPACING_S
        zeta = measure.step_damping(time, data[column], t_step, WIDTH_S)
        margins[(column[:2], int(column[2]))] = measure.phase_margin_from_damping(zeta)
    return margins


def main(folder):
    worst = {loop: None for loop in LOOPS}
    for code in range(7):
        for (loop, stage), margin in code_margins(Path(folder) / f"loops_{code}.dat").items():
            print(f"{loop}_stage{stage}_code{code}_pm_deg = {margin:.1f}")
            if worst[loop] is None or margin < worst[loop]:
                worst[loop] = margin
    for loop in LOOPS:
        measure.print_figure(NAMES[loop], worst[loop], "min")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
