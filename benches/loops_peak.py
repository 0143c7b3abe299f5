"""Follower loop gains at operating points forced to the signal peaks, by double injection."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loops
import measure

TARGET_V = 0.8  # peak differential output of every stage at code 0
TOLERANCE = 0.01
STATES = {"idle": 0, "pos": 1, "neg": -1}
FOLLOWERS = ("cf", "vf")
FIRST_FORCE_A = 8e-6  # 0.4 V over R1 of stages 2 and 3
CALIBRATION_OPS = 6   # three left the negative peak at ss 20 % over its target

# Each floating gate and the other plate of the capacitor that carries it
PLATES = {"fcp": "dcp", "fcn": "dcn", "fop": "evp", "fon": "evn", "fvp": "xp", "fvn": "xn"}

# Input coupling of stages 2 and 3, port to R1 end
COUPLINGS = [("inp", "acp", 1), ("inn", "acn", -1)]

# Class-AB devices of each follower, p side first
CLASS_AB = {"cf": ["xm2cp", "xm4cp", "xm2cn", "xm4cn"], "vf": ["xm2vp", "xm4vp", "xm2vn", "xm4vn"]}
OUTPUTS = {1: ("o1p", "o1n"), 2: ("o2p", "o2n"), 3: ("outp", "outn")}

# FORCING OF THE PEAK
# At a crest the signal's slope is zero, so no capacitor carries current and
# a DC operating point with the crest's node voltages and resistor currents
# stands for it. Stage 1 is DC-coupled, so a DC differential input drives it.
# Stages 2 and 3 take a DC current source across each input MIM, which draws
# from the upstream follower and pushes into R1 the current that the MIM
# passes at the crest. Stage 3's load is capacitive and carries nothing then.
# Each floating gate is tied through 1 GOhm to its capacitor's other plate
# plus the voltage stored at idle, so the batteries and level shifts keep
# their charge while the plates move. Every drive is scaled until each
# stage's output is 0.8 V peak differential, as the thd bench drives code 0.
# With hold at 0 the ties go to the bias nodes, as in the loops bench.


def coupled(body, first, second):
    """True when one MIM of the subcircuit body sits between the two nets."""
    for line in body.split("\n"):
        fields = line.split()
        if len(fields) > 3 and "cap_mim" in fields[3] and {fields[1], fields[2]} == {first, second}:
            return True
    return False


def held_ties(body):
    """Gate ties that keep each stored voltage when hold is 1, and the input forcing."""
    lines = []
    for gate, bias in loops.TIES:
        if not re.search(rf"\s{gate}\s", body):
            continue
        plate = PLATES[gate]
        if not coupled(body, gate, plate):
            raise ValueError(f"no MIM between {gate} and {plate}")
        lines.append(f"btie_{gate} tie_{gate} 0 v = v({bias}) + {{hold}} * (v({plate}) - {{{plate}_idle}})")
        lines.append(f"rtie_{gate} {gate} tie_{gate} 1g noisy=0")
    for port, node, sign in COUPLINGS:
        if coupled(body, port, node):
            lines.append(f"iforce_{port} {port} {node} dc {{{sign} * force}}")
    return lines


def stage_params(index):
    """Instance parameters of one probed stage: its forcing current and idle plates."""
    plates = " ".join(f"{plate}_idle={{idle{index}_{plate}}}" for plate in sorted(set(PLATES.values())))
    force = f"{{force{index}}}" if index > 1 else "0"
    return f"index={index} force={force} {plates}"


def device_current(stage, device, model):
    return f"@m.xstage{stage}.{device}.m{model}[id]"


def op_report(path, models):
    """Control lines that write each stage's output and class-AB currents."""
    lines = []
    names = []
    for stage, (plus, minus) in OUTPUTS.items():
        lines.append(f"let out{stage} = v({plus}) - v({minus})")
        names.append(f"out{stage}")
        for loop, devices in CLASS_AB.items():
            for device in devices:
                name = f"i{stage}_{device[1:]}"
                lines.append(f"let {name} = abs({device_current(stage, device, models[stage][device])})")
                names.append(name)
    lines.append(f"print {' '.join(names)} > {path}")
    return lines


# Each loop is injected on both sides in differential mode, as in the loops
# bench. A one-sided injection also drives the shared bias and common-mode
# nodes, and on stage 1 it read a positive loop gain at DC.
def injection_runs(state, stage, loop):
    """alterparam, ac and wrdata lines of one loop's two injections."""
    sides = loops.BREAKS[loops.STAGES[stage]][loop]
    lines = []
    for kind in (0, 1):
        lines += [f"alterparam inj_stage = {stage}",
                  f"alterparam inj_loop = {list(loops.NAMES).index(loop)}",
                  f"alterparam inj_kind = {kind}",
                  "reset",
                  f"ac dec 20 {loops.START_HZ:g} {loops.STOP_HZ:g}"]
        names = []
        for side, _ in enumerate(sides):
            names += [f"v(xstage{stage}.brk_{loop}{side})", f"i(v.xstage{stage}.vprobe_{loop}{side})"]
        lines.append(f"wrdata {loop}{stage}{state}k{kind}.dat " + " ".join(names))
    return lines


def calibration(sign):
    """Control lines that scale every drive until each stage gives its peak."""
    target = sign * TARGET_V
    drives = {1: ("drive", target), 2: ("force2", sign * FIRST_FORCE_A), 3: ("force3", sign * FIRST_FORCE_A)}
    lines = []
    for name, value in drives.values():
        lines += [f"set {name} = {value:g}", f"alterparam {name} = {value:g}"]
    for _ in range(CALIBRATION_OPS):
        lines += ["reset", "op"]
        for stage, (name, _) in drives.items():
            plus, minus = OUTPUTS[stage]
            lines += [f"let next = (${name}) * ({target:g}) / (v({plus}) - v({minus}))",
                      f'set {name} = "$&next"',
                      f"alterparam {name} = ${name}"]
    return lines + ["reset", "op"]


def control(models):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "", "* IDLE POINT", "op"]
    for stage in OUTPUTS:
        for plate in sorted(set(PLATES.values())):
            lines += [f"let idle{stage}_{plate} = v(xstage{stage}.{plate})",
                      f"alterparam idle{stage}_{plate} = $&idle{stage}_{plate}"]
    lines += op_report("idle_op.txt", models)
    for state, sign in STATES.items():
        if sign:
            lines += ["", f"* {state.upper()} PEAK", "alterparam hold = 1", *calibration(sign)]
            lines += op_report(f"{state}_op.txt", models)
        for stage in OUTPUTS:
            for loop in FOLLOWERS:
                lines += injection_runs(state, stage, loop)
    return "\n".join(lines)


def deck(header, cells, models):
    plates = " ".join(f"idle{stage}_{plate}=0" for stage in OUTPUTS for plate in sorted(set(PLATES.values())))
    return f"""SULAG follower loop gains at the signal peaks
.include {header}
{cells}
.param code=0 inj_stage=0 inj_loop=0 inj_kind=0 hold=0 drive=0 force2=0 force3=0
.param {plates}

{loops.SUPPLIES}

* DC SOURCE AND LOAD
vdrivep sp vcm dc {{drive / 2}}
vdriven sn vcm dc {{-drive / 2}}
rsp sp inp 1k
rsn sn inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

* CORE WITH PROBED STAGES
{loops.core_body(stage_params)}

.control
{control(models)}
.endc
.end
"""


# RESULTS

def read_printed(path, names):
    """Values of the named scalars from an ngspice print, each as name = value."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} has no number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no value of {', '.join(missing)}")
    result = {name: values[name] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError(f"{path}: NaN or inf")
    return result


def worst(margins):
    """Least of the margins, NaN if any of them could not be judged."""
    margins = list(margins)
    if not margins:
        raise ValueError("no margins")
    if any(not math.isfinite(margin) for margin in margins):
        return math.nan
    return min(margins)


def models_of(blocks):
    """Model of every class-AB device in each stage's schematic."""
    models = {}
    for stage in OUTPUTS:
        block = blocks[loops.STAGES[stage]]
        models[stage] = {}
        for device in CLASS_AB["cf"] + CLASS_AB["vf"]:
            found = [line.split()[5] for line in block.split("\n") if line.split()[:1] == [device]]
            if len(found) != 1:
                raise ValueError(f"{device} not found once in stage {stage}")
            models[stage][device] = found[0]
    return models


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = loops.subcircuits(netlist)

    # Probes by device name, so the stages come from their schematics.
    schematic = {name: re.sub(r"\n\+", " ", loops.subcircuits((loops.ROOT / "spice" / f"{name}.spice").read_text())[name])
                 for name in loops.BREAKS}
    params = "index=0 force=0 " + " ".join(f"{plate}_idle=0" for plate in sorted(set(PLATES.values())))
    cells = [block for name, block in blocks.items() if name not in loops.BREAKS]
    for name, block in schematic.items():
        cells += [block, loops.probed(block, name, loops.BREAKS[name], ties=held_ties, params=params)]

    text = deck(os.environ["SIGNOFF_HEADER"], "\n".join(cells), models_of(schematic))
    (folder / "loops_peak.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loops_peak.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loops_peak.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with code {result.returncode}, see loops_peak.log")

    names = [f"out{stage}" for stage in OUTPUTS]
    names += [f"i{stage}_{device[1:]}" for stage in OUTPUTS for loop in FOLLOWERS for device in CLASS_AB[loop]]
    peak = {loop: [] for loop in FOLLOWERS}
    for state, sign in STATES.items():
        point = read_printed(folder / f"{state}_op.txt", names)
        for stage in OUTPUTS:
            out = point[f"out{stage}"]
            print(f"stage{stage}_{state}_out_mv = {out * 1e3:.1f}")
            reached = not sign or abs(out / (sign * TARGET_V) - 1) <= TOLERANCE
            for loop in FOLLOWERS:
                for device in CLASS_AB[loop]:
                    print(f"{loop}_stage{stage}_{state}_{device[1:]}_ua = {point[f'i{stage}_{device[1:]}'] * 1e6:.2f}")
                margin = loops.margin_of(folder, f"{loop}{stage}{state}", 2)
                print(f"{loop}_stage{stage}_{state}_pm_deg = {margin:.1f}")
                if sign:
                    peak[loop].append(margin if reached else math.nan)
    for loop in FOLLOWERS:
        measure.print_figure(f"{loop}_peak_pm_deg", worst(peak[loop]), "min")


if __name__ == "__main__":
    main()
