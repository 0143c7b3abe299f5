"""Loop gain and phase margin of every follower and common-mode loop, by double injection."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parent.parent
CODES = range(7)
STAGES = {1: "sulag_stage1", 2: "sulag_stage", 3: "sulag_stage"}
NAMES = {"cf": "cf_pm_deg", "vf": "vf_pm_deg", "cm": "cmfb_pm_deg"}
START_HZ = 1e3
STOP_HZ = 1e9

# BREAK POINTS
# Each loop is opened at the terminals that one net feeds into the sensing
# devices: (net, devices) for each side of a differential loop, or one pair
# for the common-mode loop. The driving side keeps the net's name.
BREAKS = {
    "sulag_stage1": {
        "vf": [("outp", ["xm1vp"]), ("outn", ["xm1vn"])],
        "cf": [("cfp", ["xm1cp"]), ("cfn", ["xm1cn"])],
        "cm": [("tap", ["xcfa"])],
    },
    "sulag_stage": {
        "vf": [("outp", ["xm1vp", "xm1kp"]), ("outn", ["xm1vn", "xm1kn"])],
        "cf": [("cfp", ["xm1cp"]), ("cfn", ["xm1cn"])],
        "cm": [("tap", ["xcfa"])],
    },
}

# Floating gates and the bias each reset sets them to
TIES = [("fcp", "vb4c"), ("fcn", "vb4c"), ("fop", "vb4"), ("fon", "vb4"),
        ("fvp", "fvb"), ("fvn", "fvb")]

# LOOP GAIN

def loop_gain(v_forward, v_return, i_probe):
    """Loop gain from the two injections at one break.

    v_forward and v_return are the voltages on the sensing and driving sides
    of the probe source with the voltage injected; i_probe is the current
    that ngspice gives for the probe source (from the sensing side to the
    driving side) with a unit current injected into the sensing side.
    Middlebrook's double-injection result combines the two.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    if np.any(v_forward == 0):
        raise ValueError("zero forward voltage: the probe is not in the loop")
    voltage_gain = -np.asarray(v_return, dtype=complex) / v_forward
    driven = -np.asarray(i_probe, dtype=complex)
    current_gain = -driven / (1 + driven)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Least phase margin in degrees over every downward crossing of unity.

    A loop that never reaches unity gain has no crossing and returns 180.
    A loop still above unity at the last frequency cannot be judged and
    returns NaN.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through two or more points")
    if not np.all(np.isfinite(gain)):
        raise ValueError("NaN or inf in the loop gain")
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1:
        return math.nan
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # Negative feedback starts near 0 degrees; take the unwrapped branch there.
    phase -= 360 * round(phase[0] / 360)
    margins = []
    for index in np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)):
        ratio = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        crossing = phase[index] + ratio * (phase[index + 1] - phase[index])
        margins.append(180 + crossing)
    return min(margins) if margins else 180.0


# PROBED NETLIST

def subcircuits(text):
    """Map of subcircuit name to its full text, .subckt to .ends."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def break_terminals(block, loop, sides):
    """Move the listed devices' terminals on each net to a new sensing net."""
    lines = block.split("\n")
    for side, (net, devices) in enumerate(sides):
        for device in devices:
            found = False
            for index, line in enumerate(lines):
                fields = line.split()
                if fields and fields[0].lower() == device:
                    nodes = fields[1:5]
                    if net not in nodes:
                        raise ValueError(f"{device} has no terminal on {net}")
                    fields[1:5] = [f"brk_{loop}{side}" if node == net else node for node in nodes]
                    lines[index] = " ".join(fields)
                    found = True
            if not found:
                raise ValueError(f"no device {device} in the subcircuit")
    return "\n".join(lines)


def bias_ties(body):
    """Noiseless 1 GOhm ties from each floating gate in a stage to its bias."""
    return [f"rtie_{gate} {gate} {bias} 1g noisy=0" for gate, bias in TIES
            if re.search(rf"\s{gate}\s", body)]


def probed(block, name, breaks, ties=bias_ties, params="index=0"):
    """A copy of one stage with a probe source and a current injection at every break.

    ties gives the lines that hold the floating gates, and params the copy's
    own parameters.
    """
    header, rest = block.split("\n", 1)
    header = header.replace(name, name + "_probe", 1) + " params: " + params
    body = rest.rsplit("\n", 1)[0]
    probes = []
    for loop, sides in breaks.items():
        body = break_terminals(body, loop, sides)
        for side, (net, _) in enumerate(sides):
            sign = -1 if side else 1
            volt = f"{{{sign} * (inj_stage == index && inj_loop == {list(NAMES).index(loop)} && inj_kind == 0)}}"
            amp = f"{{{sign} * (inj_stage == index && inj_loop == {list(NAMES).index(loop)} && inj_kind == 1)}}"
            probes.append(f"vprobe_{loop}{side} brk_{loop}{side} {net} dc 0 ac {volt}")
            probes.append(f"iprobe_{loop}{side} 0 brk_{loop}{side} dc 0 ac {amp}")
    return "\n".join([header, body, "* PROBES", *probes, *ties(body), f".ends {name}_probe"])


def core_body(params=lambda index: f"index={index}"):
    """Lines of sulag_core between its .subckt and .ends, with probed stages."""
    text = (ROOT / "spice" / "sulag_core.spice").read_text()
    block = subcircuits(text)["sulag_core"]
    body = re.sub(r"\n\+", " ", block).split("\n")[1:-1]
    lines = []
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in ("xstage1", "xstage2", "xstage3"):
            index = int(fields[0][-1])
            fields[-1] = fields[-1] + "_probe"
            line = " ".join(fields) + " " + params(index)
        lines.append(line)
    return "\n".join(lines)


SUPPLIES = """* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vrst rst1 0 0
vrst2 rst2 0 0
vrst3 rst3 0 0
vmute mute 0 0
vdis discharge 0 0
vs1_g0 s1_g0 0 {code < 5 ? vdd : 0}
vs1_g20 s1_g20 0 {code >= 5 ? vdd : 0}
vs2_g0 s2_g0 0 {code <= 2 ? vdd : 0}
vs2_g10 s2_g10 0 {(code == 3 || code == 5) ? vdd : 0}
vs2_g20 s2_g20 0 {(code == 4 || code == 6) ? vdd : 0}
vs3_g0 s3_g0 0 {code == 0 ? vdd : 0}
vs3_g10 s3_g10 0 {code == 1 ? vdd : 0}
vs3_g20 s3_g20 0 {code >= 2 ? vdd : 0}
vstage1 vdd_stage1 0 {vdd}
vstage2 vdd_stage2 0 {vdd}
vstage3 vdd_stage3 0 {vdd}
vdetector vdd_detector 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0"""


def deck(header, cells):
    """The probed bench: core with its sources, then one .ac pair per loop, stage and code."""
    vectors = []
    runs = []
    for code in CODES:
        for stage in (1, 2, 3):
            for loop_index, loop in enumerate(NAMES):
                sides = BREAKS[STAGES[stage]][loop]
                tag = f"{loop}{stage}c{code}"
                for kind in (0, 1):
                    runs.append(f"alterparam code = {code}\nalterparam inj_stage = {stage}\n"
                                f"alterparam inj_loop = {loop_index}\nalterparam inj_kind = {kind}\n"
                                f"reset\nac dec 20 {START_HZ:g} {STOP_HZ:g}")
                    names = []
                    for side, (net, _) in enumerate(sides):
                        names += [f"v(xstage{stage}.brk_{loop}{side})",
                                  f"i(v.xstage{stage}.vprobe_{loop}{side})"]
                    label = f"{tag}k{kind}"
                    runs.append(f"wrdata {label}.dat " + " ".join(names))
                    vectors.append(label)
    control = "\n".join(runs)
    return f"""SULAG loop gains by double injection
.include {header}
{cells}
.param code=0 inj_stage=0 inj_loop=0 inj_kind=0

{SUPPLIES}

* QUIET SOURCE AND LOAD
rsp vcm inp 1k
rsn vcm inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

* CORE WITH PROBED STAGES
{core_body()}

* SOLVER
* Every .ac starts its operating point from scratch, and the direct Newton
* attempt never converges here, so it is skipped (noopiter); with KLU, 20 %
* less time at tt.
.options klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
""", vectors


def read_run(path, sides):
    frequency, data = measure.read_wrdata_complex(path)
    if data.shape[1] != 2 * sides:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * sides}")
    return frequency, data


def margin_of(folder, tag, sides):
    """Phase margin of one loop from its two runs; a differential loop uses both sides."""
    frequency, volt = read_run(folder / f"{tag}k0.dat", sides)
    other, amp = read_run(folder / f"{tag}k1.dat", sides)
    if other.shape != frequency.shape or np.any(other != frequency):
        raise ValueError(f"{tag}: the two runs have different frequencies")
    # The probe source sets the driving side a unit below the sensing side
    # (plus and minus a unit on the two sides of a differential loop).
    if sides == 2:
        forward = volt[:, 0] - volt[:, 2]
        back = forward - 2
        current = (amp[:, 1] - amp[:, 3]) / 2
    else:
        forward = volt[:, 0]
        back = forward - 1
        current = amp[:, 1]
    return phase_margin(frequency, loop_gain(forward, back, current))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = subcircuits(netlist)

    # The probes are placed by device name, so the stages are read from
    # their schematics even where a drawn stage is simulated elsewhere.
    schematic = {name: subcircuits((ROOT / "spice" / f"{name}.spice").read_text())[name]
                 for name in BREAKS}
    cells = [block for name, block in blocks.items() if name not in BREAKS]
    for name, block in schematic.items():
        cells += [block, probed(re.sub(r"\n\+", " ", block), name, BREAKS[name])]

    text, _ = deck(os.environ["SIGNOFF_HEADER"], "\n".join(cells))
    (folder / "loops.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with code {result.returncode}, see loops.log")

    worst = {loop: math.inf for loop in NAMES}
    for code in CODES:
        for stage in (1, 2, 3):
            for loop in NAMES:
                sides = len(BREAKS[STAGES[stage]][loop])
                margin = margin_of(folder, f"{loop}{stage}c{code}", sides)
                print(f"{loop}_stage{stage}_code{code}_pm_deg = {margin:.1f}")
                worst[loop] = min(worst[loop], margin) if math.isfinite(margin) else math.nan
    for loop, name in NAMES.items():
        measure.print_figure(name, worst[loop], "min")


if __name__ == "__main__":
    main()
