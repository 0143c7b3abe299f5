"""Start-up and loop gain of each stage's fvb generator, in the core."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loops
import measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = {1: "sulag_stage1", 2: "sulag_stage", 3: "sulag_stage"}
START_HZ = 1e3
STOP_HZ = 1e9

# WAKE-UP TIMING
# As the controller runs it: en, the 10 us bias phase with every reset
# closed, the resets opened 1 us apart, then the unmute.
EN_S = 1e-6
RELEASE_S = {1: 11e-6, 2: 12e-6, 3: 13e-6}
UNMUTE_S = 14e-6
END_S = 21e-6
BAND = 0.01
FVB = {stage: f"v(xdut.xstage{stage}.fvb)" for stage in STAGES}

# BREAK POINTS
# Each generator is opened at the gates that fvb drives inside it: the
# replica follower of stage 1, and the self-cascoded diode of stages 2 and 3,
# whose drain stays on fvb.
GATES = {"sulag_stage1": ["xmfr"], "sulag_stage": ["xm1x", "xm1xk"]}
RESETS = {"closed": True, "open": False}
# Stages 2 and 3 are one cell, and fvb reaches only its own gates and resets,
# so stage 3 stands for both in the loop runs.
PROBED = (1, 3)


# PROBED NETLIST

def probed(block, name):
    """A copy of one stage with its fvb generator opened at the gates, and a probe there."""
    header, rest = block.split("\n", 1)
    header = header.replace(name, name + "_probe", 1) + " params: index=0"
    lines = rest.rsplit("\n", 1)[0].split("\n")
    for device in GATES[name]:
        found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
        if len(found) != 1:
            raise ValueError(f"{len(found)} devices named {device} in {name}")
        fields = lines[found[0]].split()
        if fields[2] != "fvb":
            raise ValueError(f"the gate of {device} is not on fvb")
        fields[2] = "brk_fv0"
        lines[found[0]] = " ".join(fields)
    body = "\n".join(lines)
    probes = ["vprobe_fv0 brk_fv0 fvb dc 0 ac 0", "iprobe_fv0 0 brk_fv0 dc 0 ac 0"]
    ties = [f"rtie_{gate} {gate} {bias} 1g noisy=0" for gate, bias in loops.TIES
            if re.search(rf"\s{gate}\s", body)]
    return "\n".join([header, body, "* PROBES", *probes, *ties, f".ends {name}_probe"])


# DECKS

SUPPLIES = """vdd vdd 0 {vdd}
vss vss 0 0
vstage1 vdd_stage1 0 {vdd}
vstage2 vdd_stage2 0 {vdd}
vstage3 vdd_stage3 0 {vdd}
vdetector vdd_detector 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vbias vdd_bias 0 {vdd}
vs1_g0 s1_g0 0 {vdd}
vs1_g20 s1_g20 0 0
vs2_g0 s2_g0 0 {vdd}
vs2_g10 s2_g10 0 0
vs2_g20 s2_g20 0 0
vs3_g0 s3_g0 0 {vdd}
vs3_g10 s3_g10 0 0
vs3_g20 s3_g20 0 0"""

LOAD = """* QUIET SOURCE AND LOAD
rsp vcm inp 1k
rsn vcm inn 1k
cloadp outp 0 1p
cloadn outn 0 1p"""

CONTROL_TRAN = f"""* The operating point of the first run has en high and the resets closed.
* The second starts from power-down.
ven en 0 pwl(0 {{vdd * (1 - wake)}} {EN_S:g} {{vdd * (1 - wake)}} {EN_S + 2e-9:g} {{vdd}})
iref vdd iref pwl(0 {{1u * (1 - wake)}} {EN_S:g} {{1u * (1 - wake)}} {EN_S + 2e-9:g} 1u)
vrst1 rst1 0 pwl(0 {{vdd}} {RELEASE_S[1]:g} {{vdd}} {RELEASE_S[1] + 2e-9:g} 0)
vrst2 rst2 0 pwl(0 {{vdd}} {RELEASE_S[2]:g} {{vdd}} {RELEASE_S[2] + 2e-9:g} 0)
vrst3 rst3 0 pwl(0 {{vdd}} {RELEASE_S[3]:g} {{vdd}} {RELEASE_S[3] + 2e-9:g} 0)
vmute mute 0 pwl(0 {{vdd}} {UNMUTE_S:g} {{vdd}} {UNMUTE_S + 2e-9:g} 0)
vdis discharge 0 {{vdd}}"""

CONTROL_AC = """ven en 0 {vdd}
iref vdd iref 1u
vrst1 rst1 0 {vdd}
vrst2 rst2 0 {vdd}
vrst3 rst3 0 {vdd}
vmute mute 0 {vdd}
vdis discharge 0 {vdd}"""
CONTROL_LINES = ("vrst1", "vrst2", "vrst3", "vmute", "vdis")


def tran_deck(header, netlist):
    """Power-down to released resets, on the cells that signoff gives."""
    nodes = " ".join(FVB.values())
    return f"""SULAG fvb start-up from power-down, resets closed then released
.include {header}
.include {netlist}
.include {ROOT}/spice/sulag_core.spice
.param wake=0

* SUPPLY AND CONTROL
{SUPPLIES}
{CONTROL_TRAN}

{LOAD}

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst1 rst2 rst3 discharge above_high below_low
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias vss sulag_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {nodes}
op
wrdata fvb_op.dat {nodes}
destroy all
alterparam wake=1
reset
tran 10n {END_S:g} 0 20n
wrdata fvb_tran.dat {nodes}
.endc
.end
"""


def ac_deck(header, cells):
    """The core with probed stages, one .ac pair per stage and reset state."""
    # The probes and the control lines are altered in place, since a reset
    # would parse the whole core again for every run. The deck starts with
    # the resets closed.
    runs = []
    for state, closed in RESETS.items():
        if not closed:
            runs += [f"alter @{line}[dc] = 0" for line in CONTROL_LINES]
        for stage in PROBED:
            for kind, (volt, amp) in enumerate(((1, 0), (0, 1))):
                runs += [f"alter @v.xstage{stage}.vprobe_fv0[acmag] = {volt}",
                         f"alter @i.xstage{stage}.iprobe_fv0[acmag] = {amp}",
                         f"ac dec 20 {START_HZ:g} {STOP_HZ:g}",
                         f"wrdata fv{stage}{state}k{kind}.dat v(xstage{stage}.brk_fv0) "
                         f"i(v.xstage{stage}.vprobe_fv0)"]
            runs.append(f"alter @i.xstage{stage}.iprobe_fv0[acmag] = 0")
    control = "\n".join(runs)
    return f"""SULAG fvb generator loop gains by double injection
.include {header}
{cells}

* SUPPLY AND CONTROL
{SUPPLIES}
{CONTROL_AC}

{LOAD}

* CORE WITH PROBED STAGES
{loops.core_body()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# FIGURES

def startup_figures(folder):
    """Per stage: fvb with the resets closed and at the end in V, error at the release, settling times in s.

    startup is judged against the closed-reset operating point up to the
    stage's own release, and settled against the end of the run over the
    whole run.
    """
    _, closed = measure.read_wrdata(Path(folder) / "fvb_op.dat", list(FVB.values()))
    time, data = measure.read_wrdata(Path(folder) / "fvb_tran.dat", list(FVB.values()))
    if time[-1] < END_S * (1 - 1e-6):
        raise ValueError(f"the run ends at {time[-1]:g} s, before {END_S:g} s")
    figures = {}
    for stage, name in FVB.items():
        target = float(closed[name][0])
        if target <= 0:
            raise ValueError(f"fvb of stage {stage} is {target:g} V with the resets closed")
        at_release = float(np.interp(RELEASE_S[stage], time, data[name]))
        figures[stage] = {
            "closed": target,
            "final": float(data[name][-1]),
            "release_error": at_release / target - 1,
            "startup": measure.settle_time(time, data[name], EN_S, RELEASE_S[stage], BAND,
                                           relative=True, target=target),
            "settled": measure.settle_time(time, data[name], EN_S, END_S, BAND, relative=True),
        }
    return figures


def loop_figures(folder):
    """Per stage and reset state: loop gain at the lowest frequency in dB and phase margin in degrees."""
    figures = {}
    for state in RESETS:
        for stage in PROBED:
            tag = f"fv{stage}{state}"
            frequency, volt = loops.read_run(Path(folder) / f"{tag}k0.dat", 1)
            other, amp = loops.read_run(Path(folder) / f"{tag}k1.dat", 1)
            if other.shape != frequency.shape or (other != frequency).any():
                raise ValueError(f"{tag}: the two runs have different frequencies")
            # The probe source sets the driving side a unit below the sensing side.
            gain = loops.loop_gain(volt[:, 0], volt[:, 0] - 1, amp[:, 1])
            figures[(stage, state)] = (20 * math.log10(abs(gain[0])), loops.phase_margin(frequency, gain))
    return figures


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with code {result.returncode}, see {name}.log")


def report(folder):
    """Print every figure from the runs in folder."""
    startup, settled = 0.0, 0.0
    for stage, values in startup_figures(folder).items():
        print(f"fvb_stage{stage}_closed_mv = {values['closed'] * 1e3:.1f}")
        print(f"fvb_stage{stage}_final_mv = {values['final'] * 1e3:.1f}")
        print(f"fvb_stage{stage}_release_error_pct = {values['release_error'] * 100:.2f}")
        print(f"fvb_stage{stage}_startup_us = {values['startup'] * 1e6:.3f}")
        print(f"fvb_stage{stage}_settled_us = {values['settled'] * 1e6:.3f}")
        startup = max(startup, values["startup"])
        settled = max(settled, values["settled"])
    measure.print_figure("fvb_startup_us", startup * 1e6, "max")
    measure.print_figure("fvb_settled_us", settled * 1e6, "max")

    worst = math.inf
    for (stage, state), (gain_db, margin) in loop_figures(folder).items():
        print(f"fvb_stage{stage}_{state}_gain_db = {gain_db:.1f}")
        print(f"fvb_stage{stage}_{state}_pm_deg = {margin:.1f}")
        worst = min(worst, margin) if math.isfinite(margin) else math.nan
    measure.print_figure("fvb_pm_deg", worst, "min")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    blocks = loops.subcircuits(netlist.read_text())

    # The start-up runs on the cells as signed off, the drawn stage 1 too.
    # The probes are placed by device name, so the loop runs read the
    # stages' schematics, as the loops bench does.
    simulate(folder, "fvb_tran", tran_deck(header, netlist))
    cells = [block for name, block in blocks.items() if name not in GATES]
    for name in GATES:
        block = loops.subcircuits((ROOT / "spice" / f"{name}.spice").read_text())[name]
        cells.append(probed(re.sub(r"\n\+", " ", block), name))
    simulate(folder, "fvb_ac", ac_deck(header, "\n".join(cells)))
    report(folder)


if __name__ == "__main__":
    main()
