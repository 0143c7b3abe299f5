"""Largest voltage across any two terminals of every MOSFET, through a strong wake-up and a clipped chain."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parent.parent
MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
PASSIVES = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_")
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]


# NETLIST

def clean_lines(text):
    """Lines with continuations joined and comments removed, lowercased as ngspice reads them."""
    text = re.sub(r"\n\s*\+", " ", text)
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip().lower()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Map of subcircuit name to (ports, body lines)."""
    blocks = {}
    current = None
    for line in clean_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            blocks[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return blocks


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 3:
        raise ValueError(f"unparsed instance line: {line!r}")
    return words[0], words[1:-1], words[-1]


def mosfets(blocks, name, nodes, path=""):
    """Every MOSFET below an instance of subcircuit name whose ports meet nodes.

    Returns (device path, [drain, gate, source, body]) with each node given by
    the name ngspice uses for it.
    """
    if name not in blocks:
        raise ValueError(f"no subcircuit {name}")
    ports, body = blocks[name]
    if len(ports) != len(nodes):
        raise ValueError(f"{path or name}: {len(nodes)} nodes for {len(ports)} ports of {name}")
    net = dict(zip(ports, nodes))

    def full(node):
        if node in GROUND:
            return "0"
        return net.get(node, f"{path}{node}")

    found = []
    for line in body:
        if not line.startswith("x"):
            continue
        device, terminals, model = instance(line)
        if model in MOSFETS:
            if len(terminals) != 4:
                raise ValueError(f"{path}{device}: a MOSFET needs four nodes")
            found.append((f"{path}{device}", [full(node) for node in terminals]))
        elif model.startswith(PASSIVES):
            continue
        else:
            found += mosfets(blocks, model, [full(node) for node in terminals], f"{path}{device}.")
    return found


def node_pairs(devices):
    """The distinct node pairs across which some MOSFET sits."""
    pairs = set()
    for _, nodes in devices:
        for first, second in PAIRS:
            if nodes[first] != nodes[second]:
                pairs.add(tuple(sorted((nodes[first], nodes[second]))))
    return sorted(pairs)


def worst_device(devices, pair_max):
    """The device, its terminal pair and the voltage of the largest stress over devices."""
    worst = None
    for device, nodes in devices:
        for first, second in PAIRS:
            if nodes[first] == nodes[second]:
                continue
            value = pair_max[tuple(sorted((nodes[first], nodes[second])))]
            if worst is None or value > worst[2]:
                worst = (device, TERMINALS[first] + TERMINALS[second], value)
    if worst is None:
        raise ValueError("no MOSFET terminal pair")
    return worst


# DECKS

def probe(node):
    return "0" if node == "0" else f"v({node})"


def measures(pairs):
    """Control lines that print the largest difference across each pair."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let p{index} = vecmax(abs({probe(first)} - {probe(second)}))")
        lines.append(f'echo "pair {first} {second} $&p{index}"')
    return "\n".join(lines)


def saves(pairs):
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    return "\n".join(f"save {' '.join(f'v({node})' for node in nodes[i:i + 20])}"
                     for i in range(0, len(nodes), 20))


WAKE = """SULAG device stress through a wake-up at 300 mV
.include {header}
.include {netlist}
.include stress_top.spice

* SUPPLY AND CONTROL
* The wake-up of the loop bench: the acquire at code 6 overloads every
* stage, and six steps follow. No input noise, which 300 mV swamps.
vdd vdd 0 {{vdd}}
bclk clk 0 v = {{vdd}} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {{vdd}})
ven en 0 pwl(0 0 4.2u 0 4.202u {{vdd}})
iref vdd iref pwl(0 0 4.2u 0 4.202u 1u)

* IF SOURCE
* The source's common-mode loop senses vcm, as in the common bench.
ecm cm 0 vcm 0 1
vsigp sp cm sin(0 150m 500k)
vsign sn cm sin(0 -150m 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

.options klu
.control
set num_threads=1
set xtrtol=7
{saves}
tran 10n 95u 0 20n
{measures}
.endc
.end
"""

CLIP = """SULAG device stress with the chain held clipped at code 6
.include {header}
.include {netlist}
.include {root}/spice/sulag_core.spice

* SUPPLY AND CONTROL
* The gain lines hold code 6, and 5 mV at the input clips every stage.
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
iref vdd iref 1u
vrst rst 0 pwl(0 {{vdd}} 3u {{vdd}} 3.002u 0)
vmute mute 0 pwl(0 {{vdd}} 4u {{vdd}} 4.002u 0)
vdis discharge 0 0
vs1g0 s1_g0 0 0
vs1g20 s1_g20 0 {{vdd}}
vs2g0 s2_g0 0 0
vs2g10 s2_g10 0 0
vs2g20 s2_g20 0 {{vdd}}
vs3g0 s3_g0 0 0
vs3g10 s3_g10 0 0
vs3g20 s3_g20 0 {{vdd}}

* IF SOURCE
ecm cm 0 vcm 0 1
vsigp sp cm sin(0 2.5m 500k)
vsign sn cm sin(0 -2.5m 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst rst rst discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

.options klu
.control
set num_threads=1
{saves}
tran 10n 30u 0 20n
{measures}
.endc
.end
"""

TOPS = {
    "wake": ("sulag_top", "inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 "
                          "gain_code0 vdd vdd vdd vdd vdd vdd 0"),
    "clip": ("sulag_core", "inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 "
                           "s3_g10 s3_g20 mute rst rst rst discharge above_high below_low vdd vdd "
                           "vdd vdd vdd vdd 0"),
}


def read_pairs(path):
    """Largest difference of each node pair from the echo lines of a run log."""
    pair_max = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("pair "):
            words = line.split()
            if len(words) != 4:
                raise ValueError(f"{path}: unparsed line {line!r}")
            value = float(words[3])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line!r}")
            pair_max[(words[1], words[2])] = value
    return pair_max


def run(folder, name, text):
    (folder / f"stress_{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"stress_{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"stress_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed with code {result.returncode}, see stress_{name}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = (ROOT / "spice" / "sulag_top.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "stress_top.spice").write_text(
        (ROOT / "spice" / "sulag_core.spice").read_text() + "\n" + top)
    blocks = subcircuits(netlist.read_text() + "\n" + (folder / "stress_top.spice").read_text())

    worst = 0.0
    for name, template in (("wake", WAKE), ("clip", CLIP)):
        top_name, nodes = TOPS[name]
        devices = mosfets(blocks, top_name, nodes.split(), "xdut.")
        pairs = node_pairs(devices)
        run(folder, name, template.format(header=header, netlist=netlist, root=ROOT,
                                          saves=saves(pairs), measures=measures(pairs)))
        pair_max = read_pairs(folder / f"stress_{name}.log")
        missing = [pair for pair in pairs if pair not in pair_max]
        if missing:
            sys.exit(f"stress_{name}.log has no figure for {len(missing)} pairs, such as {missing[0]}")
        device, terminals, value = worst_device(devices, pair_max)
        print(f"{name}_devices = {len(devices)}")
        print(f"{name}_max_v = {value:.3f}")
        print(f"{name}_worst = {device} {terminals}")
        worst = max(worst, value)
    measure.print_figure("vmax_v", worst, "max")


if __name__ == "__main__":
    main()
