#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "sulag_stage1.spice"
GDS = ROOT / "build" / "layout" / "sulag_stage1.gds"
PNG = ROOT / "doc" / "sulag_stage1_layout.png"
CELL = "sulag_stage1"

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}
MET3_TEXT = (70, 5)

GRID = 0.005
SD = 0.29                # contacted source/drain column between gates
Y_SOURCE = -0.5          # source strap centre
Y_DRAIN = -1.0           # drain strap centre
PIN_PITCH = 0.6          # met2 riser pitch
TRACK_PITCH = 0.8        # met3 tracks and met4 spines
RES_PITCH = 0.9
RES_HEAD = 2.08
RES_W = 0.35
MAX_FINGER_W = 5.0
MAX_RES_UNIT = 28.0
# Floating gates and class-AB gate nodes keep a free track and spine column on
# each side, since coupling into them cost gain and distortion in the
# extracted stage.
QUIET = {"dcp", "dcn", "fcp", "fcn", "fvp", "fvn", "fop", "fon"}
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__cap_mim_m3_1"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    def __init__(self):
        self.rects = []
        self.pins = []       # (net, x, y, side)
        self.labels = []     # (net, x, y) on met3
        self.keepouts = []   # placed blocks with their halo
        self.halo = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                           snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, cx, cy, size):
        half = size / 2
        self.rect(layer, cx - half, cy - half, cx + half, cy + half)

    def pin(self, net, x, y, side="up"):
        self.square("via1", x, y, 0.15)
        self.pins.append((net, snap(x), snap(y), side))

    def place(self, other, dx, dy):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rects.append((layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))
        for net, x, y, side in other.pins:
            self.pins.append((net, snap(x + dx), snap(y + dy), side))
        x0, y0, x1, y1 = other.bbox()
        self.keepouts.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    def bbox(self):
        boxes = [r[1:] for r in self.rects] + self.keepouts
        xs0, ys0, xs1, ys1 = zip(*boxes)
        halo = self.halo
        return min(xs0) - halo, min(ys0) - halo, max(xs1) + halo, max(ys1) + halo


def spread(start, stop, pitch, size):
    """Centres of as many cuts of the given size as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) / 2 * pitch)
    return [snap(first + i * pitch) for i in range(count)]


# NETLIST

def read_netlist(path):
    devices = {}
    ports = []
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        model = next((w for w in words if w in MODELS), None)
        if model is None:
            sys.exit(f"{words[0]}: no drawing for its model")
        nets = words[1:words.index(model)]
        devices[words[0][1:]] = {"model": model, "nets": nets,
                                 **{k: float(v) for k, v in params.items()}}
    return devices, ports


# DEVICES

def mos(kind, nets, w, l, nf):
    """One transistor with nf fingers, gate strap on top, source and drain straps below."""
    drain, gate, source = nets
    block = Block()
    pitch = l + SD
    width = nf * pitch + SD
    block.rect("diff", 0, 0, width, w)
    block.rect("nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, w + 0.125)

    for finger in range(nf):
        x = finger * pitch + SD
        block.rect("poly", x, -0.13, x + l, w + 0.62)

    # gate bar
    block.rect("poly", 0, w + 0.25, width, w + 0.62)
    block.rect("npc", 0, w + 0.25, width, w + 0.62)
    gate_cuts = spread(0.2, width - 0.2, 0.34, 0.17)
    for x in gate_cuts:
        block.square("licon", x, w + 0.435, 0.17)
    block.rect("li", gate_cuts[0] - 0.165, w + 0.35, gate_cuts[-1] + 0.165, w + 0.52)
    block.square("mcon", gate_cuts[-1], w + 0.435, 0.17)

    # source and drain columns
    columns = {"s": [], "d": []}
    for column in range(nf + 1):
        x = column * pitch + 0.145
        role = "s" if column % 2 == 0 else "d"
        strap = Y_SOURCE if role == "s" else Y_DRAIN
        cuts = spread(0.06, w - 0.06, 0.34, 0.17)
        for y in cuts:
            block.square("licon", x, y, 0.17)
        block.rect("li", x - 0.085, strap - 0.165, x + 0.085, cuts[-1] + 0.165)
        block.square("mcon", x, strap, 0.17)
        columns[role].append(x)

    # straps out to the pin columns
    x_gate = width + 0.55
    pins = [(gate, x_gate, w + 0.435, gate_cuts[-1]),
            (source, x_gate + PIN_PITCH, Y_SOURCE, columns["s"][0]),
            (drain, x_gate + 2 * PIN_PITCH, Y_DRAIN, columns["d"][0])]
    for net, x, y, start in pins:
        block.rect("met1", start - 0.145, y - 0.145, x + 0.16, y + 0.145)
        block.pin(net, x, y)
    return block


def ring(block, x0, y0, x1, y1, implant, net, pin_x):
    """Tap ring whose outer edge is the given box, tied to net at pin_x on its top bar."""
    bars = [(x0, y0, x1, y0 + 0.17), (x0, y1 - 0.17, x1, y1),
            (x0, y0, x0 + 0.17, y1), (x1 - 0.17, y0, x1, y1)]
    for bx0, by0, bx1, by1 in bars:
        block.rect("tap", bx0, by0, bx1, by1)
        block.rect("li", bx0, by0, bx1, by1)
        block.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
    for x in spread(x0 + 0.4, x1 - 0.4, 0.5, 0.17):
        block.square("licon", x, y0 + 0.085, 0.17)
        block.square("licon", x, y1 - 0.085, 0.17)
    for y in spread(y0 + 0.4, y1 - 0.4, 0.5, 0.17):
        block.square("licon", x0 + 0.085, y, 0.17)
        block.square("licon", x1 - 0.085, y, 0.17)
    y = y1 - 0.085
    block.square("mcon", pin_x, y, 0.17)
    block.square("met1", pin_x, y, 0.32)
    block.pin(net, pin_x, y)


def mos_group(kind, devices, body, well="plain"):
    """Transistors side by side inside one guard ring.

    kind n: p-tap ring on the substrate, or in its own p-well over deep n-well
    (well="deep"). kind p: n-tap ring in an n-well tied to body.
    """
    group = Block()
    x = 0.0
    for device in devices:
        x0, _, x1, _ = device.bbox()
        group.place(device, x - x0, 0)
        x += x1 - x0 + 0.6
    gx0, gy0, gx1, gy1 = group.bbox()
    rx0, ry0, rx1, ry1 = gx0 - 0.9, gy0 - 0.6, gx1 + 0.6, gy1 + 0.6
    implant = "psdm" if kind == "n" else "nsdm"
    ring(group, rx0, ry0, rx1, ry1, implant, body, rx0 + 0.5)
    group.halo = 0.3
    if kind == "p":
        group.rect("nwell", rx0 - 0.3, ry0 - 0.3, rx1 + 0.3, ry1 + 0.3)
    elif well == "deep":
        # n-well ring over the deep n-well edge, tied to vdd
        nx0, ny0, nx1, ny1 = rx0 - 2.4, ry0 - 1.8, rx1 + 1.8, ry1 + 1.8
        for bx0, by0, bx1, by1 in [(nx0, ny0, nx1, ny0 + 1.6), (nx0, ny1 - 1.6, nx1, ny1),
                                   (nx0, ny0, nx0 + 1.6, ny1), (nx1 - 1.6, ny0, nx1, ny1)]:
            group.rect("nwell", bx0, by0, bx1, by1)
        ring(group, nx0 + 0.715, ny0 + 0.715, nx1 - 0.715, ny1 - 0.715, "nsdm", "vdd", nx0 + 1.1)
        group.rect("dnwell", nx0 + 0.4, ny0 + 0.4, nx1 - 0.4, ny1 - 0.4)
        group.halo = 4.2   # deep n-well keeps 4.5 um from any other n-well
    return group


def res_chain(units, net_a, net_b):
    """Series units side by side, joined alternately at top and bottom by li."""
    block = Block()
    n = len(units)
    for i, length in enumerate(units):
        x = i * RES_PITCH
        res_body(block, x, length)
        if i < n - 1:
            y = RES_HEAD + length if i % 2 == 0 else 0
            block.rect("li", x, y - (0.08 if y else 0), x + RES_PITCH + RES_W, y + RES_HEAD + 0.08)
    res_pin(block, 0, units[0], "bottom", net_a, "up")
    res_pin(block, (n - 1) * RES_PITCH, units[-1], "top" if n % 2 else "bottom", net_b, "up")
    return block


def res_body(block, x, length):
    top = length + 2 * RES_HEAD
    block.rect("poly", x, 0, x + RES_W, top)
    block.rect("polyres", x, RES_HEAD, x + RES_W, RES_HEAD + length)
    for y0, y1 in [(0, RES_HEAD + 0.08), (RES_HEAD + length - 0.08, top)]:
        block.rect("li", x, y0, x + RES_W, y1)
    block.rect("licon", x + 0.08, 0.08, x + 0.27, RES_HEAD)
    block.rect("licon", x + 0.08, RES_HEAD + length, x + 0.27, top - 0.08)


def res_pin(block, x, length, end, net, side):
    y0 = 0 if end == "bottom" else RES_HEAD + length
    block.rect("met1", x, y0 + 0.1, x + RES_W, y0 + RES_HEAD - 0.1)
    for y in spread(y0 + 0.1, y0 + RES_HEAD - 0.1, 0.4, 0.17):
        block.square("mcon", x + RES_W / 2, y, 0.17)
    block.pin(net, x + RES_W / 2, y0 + RES_HEAD / 2, side)


def res_frame(group):
    """Resistor implants over every unit and a substrate ring around them."""
    poly = [r for r in group.rects if r[0] == "poly"]
    x0, y0 = min(r[1] for r in poly), min(r[2] for r in poly)
    x1, y1 = max(r[3] for r in poly), max(r[4] for r in poly)
    group.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    group.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    group.rect("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    ring(group, x0 - 1.3, y0 - 1.3, x1 + 1.3, y1 + 1.3, "psdm", "vss", x0 - 0.8)
    group.halo = 0.3
    return group


def side_by_side(blocks, gap):
    group = Block()
    x = 0.0
    for block in blocks:
        x0, _, x1, _ = block.bbox()
        group.place(block, x - x0, 0)
        x += x1 - x0 + gap
    return group


def res_group(chains):
    return res_frame(side_by_side(chains, RES_PITCH - RES_W))


def res_array(sequence, length_of):
    """Interleaved units in one row, each wired through the channels above and below."""
    group = Block()
    for i, (name, node_low, node_high) in enumerate(sequence):
        x = i * RES_PITCH
        length = length_of[name]
        res_body(group, x, length)
        res_pin(group, x, length, "bottom", node_low, "down")
        res_pin(group, x, length, "top", node_high, "up")
    return res_frame(group)


def mim(top, bottom, w, l):
    block = Block()
    block.rect("capm", 0, 0, w, l)
    block.rect("met3", -0.2, -0.2, w + 0.2, l + 0.2)
    block.rect("met4", 0.195, 0.195, w - 0.195, l - 0.195)
    for x in spread(0.3, w - 0.3, 1.0, 0.2):
        for y in spread(0.3, l - 0.3, 1.0, 0.2):
            block.square("via3", x, y, 0.2)

    # bottom plate up through a met3 tab
    block.rect("met3", -0.2, l, 1.2, l + 1.2)
    block.square("via2", 0.5, l + 0.8, 0.2)
    block.rect("met2", 0.35, l + 0.6, 0.65, l + 1.0)
    block.pins.append((bottom, 0.5, snap(l + 0.8), "up"))

    # top plate over the plate edge onto a met3 island
    block.rect("met4", 2.0, l - 1.0, 2.6, l + 2.5)
    block.square("via3", 2.3, l + 2.1, 0.2)
    block.rect("met3", 2.0, l + 1.7, 2.6, l + 2.5)
    block.square("via2", 2.3, l + 2.1, 0.2)
    block.rect("met2", 2.15, l + 1.9, 2.45, l + 2.3)
    block.pins.append((top, 2.3, snap(l + 2.1), "up"))
    block.halo = 0.5
    return block


def cap_group(caps):
    return side_by_side(caps, 1.0)


# PLACEMENT
# Rows from the bottom up. The MIM row sits lowest, so that no met4 spine
# crosses a top plate.

R1_UNITS = 5
R_PAIRS = [("r1p", "r1n"), ("r0p", "r0n"), ("r20p", "r20n")]

ROWS = [
    [("caps", ["cbcp", "cbcn", "cxp", "cxn", "cbvp", "cbvn", "clsp", "clsn", "ctap", "cxcm",
               "ccvp", "ccvn", "cfv"])],
    [("mos", "p", "vdd", "plain", ["~m4cp/2", "m4cp/2", "m4rp/2", "m4cn/2", "m4rn/2",
                                   "m4rn/2", "m4cn/2", "m4rp/2", "m4cp/2", "~m4cp/2"]),
     ("mos", "p", "zcp", "plain", ["k4cp/2"]),
     ("mos", "p", "zrp", "plain", ["k4rp/2"]),
     ("mos", "p", "zcn", "plain", ["k4cn/2"]),
     ("mos", "p", "zrn", "plain", ["k4rn/2"]),
     ("mos", "p", "zrn", "plain", ["k4rn/2"]),
     ("mos", "p", "zcn", "plain", ["k4cn/2"]),
     ("mos", "p", "zrp", "plain", ["k4rp/2"]),
     ("mos", "p", "zcp", "plain", ["k4cp/2"]),
     ("mos", "p", "vcm", "plain", ["m1cp", "m1cn"]),
     ("mos", "p", "dbp", "plain", ["mbfp"]),
     ("mos", "p", "dbn", "plain", ["mbfn"]),
     ("mos", "p", "vdd", "plain", ["lkcp", "lkcn", "m4vp", "m4vn", "lkop", "lkon"]),
     ("mos", "p", "scp", "plain", ["lkvp", "lkvn"]),
     ("mos", "p", "outp", "plain", ["m1vp"]),
     ("mos", "p", "outn", "plain", ["m1vn"]),
     ("mos", "n", "vss", "plain", ["rsdp", "rsdn", "rscp", "rscn", "rsop", "rson", "rsvp", "rsvn"])],
    [("mos", "n", "vss", "plain", ["~m2cp/2", "m2cp/2", "m2rp/2", "m2cn/2", "m2rn/2",
                                   "m2rn/2", "m2cn/2", "m2rp/2", "m2cp/2", "~m2cp/2"]),
     ("mos", "n", "vss", "plain", ["~k2cp/2", "k2cp/2", "k2rp/2", "k2cn/2", "k2rn/2",
                                   "k2rn/2", "k2cn/2", "k2rp/2", "k2cp/2", "~k2cp/2"]),
     ("mos", "n", "vss", "plain", ["mbcp", "mbcn", "mtp", "mtn", "nbq", "nb", "nb2c", "n3c", "n3",
                                   "ncr", "ncn", "ncp", "npq", "nfr", "cfd", "cft"]),
     ("mos", "n", "vss", "plain", ["~cfa", "cfa", "cfb", "~cfa"]),
     ("mos", "n", "vss", "plain", ["msvp", "msvn", "mcvp", "mcvn", "m2vp", "m2vn"])],
    [("r_array", R_PAIRS),
     ("mos", "n", "tap", "deep", ["s0p", "s0n", "s20p", "s20n"]),
     ("mos", "n", "vcm", "deep", ["mute"]),
     ("res", ["rcr", "rnbq", "rppq", "rcn", "rcp", "rqp", "rqn", "rbcp", "rbcn", "rtp", "rtn",
              "rcfd", "rfr", "rmvp", "rmvn", "rcvp", "rcvn", "rz", "rcfa", "rcfb"])],
    [("mos", "p", "vcm", "plain", ["mutep"]),
     ("mos", "p", "scp", "plain", ["pcp"]),
     ("mos", "p", "sfr", "plain", ["mfr"]),
     ("mos", "p", "vdd", "plain", ["scp", "scn", "sgp0", "sgp1", "sgp2", "sgp3", "sgn0", "sgn1",
                                   "sgn2", "sgn3", "ppq", "pb", "pbn", "pbc", "pbq", "pb2c", "pcn",
                                   "pbfp", "pbfn", "pfv", "pfr", "mpvp", "mpvn", "p3", "p3c",
                                   "cfla", "cflb", "cflc"]),
     ("mos", "n", "vss", "plain", ["inven", "pdnq", "pdnb", "pdvc", "pdcn", "pdb2c", "pdop", "pdon",
                                   "pdcm", "rs1n", "rs2n", "mtan", "mtbn", "g0an", "g0bn", "g20an",
                                   "g20bn"]),
     ("mos", "p", "vdd", "plain", ["invep", "pdib", "pdpq", "pdcp", "pdb4c", "pdb4", "rs1p", "rs2p",
                                   "mtap", "mtbp", "g0ap", "g0bp", "g20ap", "g20bp", "pdcg"])],
]


def transistor(devices, token, used):
    dummy = token.startswith("~")
    name, _, parts = token.lstrip("~").partition("/")
    device = devices[name]
    parts = int(parts or 1)
    kind = "n" if "nfet" in device["model"] else "p"
    drain, gate, source, body = device["nets"]
    if dummy:
        rail = "vss" if kind == "n" else "vdd"
        drain = gate = source = rail
    else:
        used[name] = used.get(name, 0) + 1 / parts
    w = device["w"] / parts
    fingers = math.ceil(w / MAX_FINGER_W - 1e-9)
    return mos(kind, (drain, gate, source), snap(w / fingers), device["l"], fingers), body, dummy


def r_sequence(devices, pairs):
    """Units of every resistor spread evenly over one half and mirrored about the centre.

    The odd unit of a resistor with an odd count sits at the centre.
    """
    unit = devices[pairs[0][0]]["l"] / R1_UNITS
    counts, lengths, half, centre = {}, {}, [], []
    for p_name, n_name in pairs:
        count = round(devices[p_name]["l"] / unit)
        for name in (p_name, n_name):
            counts[name] = count
            lengths[name] = snap(devices[name]["l"] / count)
            half.append((name, count // 2))
            if count % 2:
                centre.append(name)
    slots = sum(c for _, c in half)
    placed = {name: 0 for name, _ in half}
    left = []
    for slot in range(slots):
        name = max(half, key=lambda t: t[1] * (slot + 1) / slots - placed[t[0]])[0]
        placed[name] += 1
        left.append(name)
    order = left + centre + left[::-1]

    seen = {name: 0 for name in counts}
    sequence = [("dummy", "vss", "vss")]
    for name in order:
        seen[name] += 1
        j, n = seen[name], counts[name]
        first, second = devices[name]["nets"][:2]
        low = first if j == 1 else f"{name}_{j - 1}"
        high = second if j == n else f"{name}_{j}"
        sequence.append((name, low, high) if j % 2 else (name, high, low))
    sequence.append(("dummy", "vss", "vss"))
    lengths["dummy"] = lengths[pairs[0][0]]
    return sequence, lengths


def build_group(spec, devices, used):
    kind = spec[0]
    if kind == "caps":
        blocks = []
        for name in spec[1]:
            top, bottom = devices[name]["nets"]
            blocks.append(mim(top, bottom, devices[name]["w"], devices[name]["l"]))
            used[name] = 1
        return cap_group(blocks)
    if kind == "r_array":
        sequence, lengths = r_sequence(devices, spec[1])
        for pair in spec[1]:
            used.update({name: 1 for name in pair})
        return res_array(sequence, lengths)
    if kind == "res":
        chains = []
        for name in spec[1]:
            length = devices[name]["l"]
            # A lone unit would put both pins in one riser column
            count = max(2, math.ceil(length / MAX_RES_UNIT - 1e-9))
            first, second = devices[name]["nets"][:2]
            chains.append(res_chain([snap(length / count)] * count, first, second))
            used[name] = 1
        return res_group(chains)
    _, mos_kind, body, well, tokens = spec
    blocks = []
    for token in tokens:
        block, device_body, dummy = transistor(devices, token, used)
        if not dummy and device_body != body:
            sys.exit(f"{token}: body {device_body} is not the ring's {body}")
        blocks.append(block)
    return mos_group(mos_kind, blocks, body, well)


# ROUTING
# Every pin rises on met2 into a one-sided channel beside its row, where each
# net has one met3 track. Nets in several channels also get a met4 spine that
# joins their tracks.

def route(rows, ports):
    top = Block()
    channels = []          # (row, side) bottom to top
    for index, row in enumerate(rows):
        if any(p[3] == "down" for p in row.pins):
            channels.append((index, "down"))
        channels.append((index, "up"))
    position = {key: i for i, key in enumerate(channels)}

    pins_in = {key: {} for key in channels}
    for index, row in enumerate(rows):
        for net, x, y, side in row.pins:
            pins_in[(index, side)].setdefault(net, []).append((x, y))

    nets = {}
    for key, by_net in pins_in.items():
        for net, points in by_net.items():
            nets.setdefault(net, []).append(key)
    spine_nets = [n for n, keys in nets.items() if len(keys) > 1]

    # spines near the middle of their pins, on free columns
    spines, taken = {}, []
    width = max(r.bbox()[2] for r in rows)
    for net in sorted(spine_nets, key=lambda n: -len(nets[n])):
        xs = sorted(x for key in nets[net] for x, _ in pins_in[key][net])
        span = (min(position[k] for k in nets[net]), max(position[k] for k in nets[net]))
        column = round(xs[len(xs) // 2] / TRACK_PITCH)
        for step in range(2 * int(width / TRACK_PITCH) + 2):
            candidate = column + (step + 1) // 2 * (1 if step % 2 else -1)
            if candidate < 1 or candidate * TRACK_PITCH > width:
                continue
            clear = range(candidate - 1, candidate + 2) if net in QUIET else [candidate]
            if all(c not in clear or s[1] < span[0] or s[0] > span[1] for c, s in taken):
                break
        else:
            sys.exit(f"no free spine column for {net}")
        taken.append((candidate, span))
        if net in QUIET:
            taken += [(candidate - 1, span), (candidate + 1, span)]
        spines[net] = snap(candidate * TRACK_PITCH)

    # tracks by left-edge packing
    tracks = {}
    heights = {}
    for key in channels:
        intervals = []
        for net, points in pins_in[key].items():
            xs = [x for x, _ in points] + ([spines[net]] if net in spines else [])
            lo, hi = min(xs) - 0.2, max(xs) + 0.2
            if hi - lo < 0.8:   # met3 minimum area
                lo, hi = lo - 0.2, hi + 0.2
            intervals.append((lo, hi, net))
        ends, count = [], 0
        for lo, hi, net in sorted(intervals):
            k = 0
            while True:
                ends += [-math.inf] * (k + 2 - len(ends))
                near = range(max(k - 1, 0), k + 2) if net in QUIET else [k]
                if all(ends[j] + 0.5 <= lo for j in near):
                    break
                k += 1
            for j in near:
                ends[j] = max(ends[j], hi)
            count = max(count, k + 1)
            tracks[(key, net)] = (k, lo, hi)
        heights[key] = 2.0 + count * TRACK_PITCH

    # stack rows and channels
    y = 0.0
    row_y, channel_y = {}, {}
    for index, row in enumerate(rows):
        if (index, "down") in heights:
            channel_y[(index, "down")] = y
            y += heights[(index, "down")]
        x0, y0, x1, y1 = row.bbox()
        row_y[index] = y - y0
        top.place(row, 0, row_y[index])
        y += y1 - y0
        channel_y[(index, "up")] = y
        y += heights[(index, "up")]

    def track_y(key, k):
        if key[1] == "up":
            return snap(channel_y[key] + 1.2 + k * TRACK_PITCH)
        return snap(channel_y[key] + heights[key] - 1.2 - k * TRACK_PITCH)

    spine_y = {}
    labelled = set()
    for (key, net), (k, lo, hi) in tracks.items():
        yt = track_y(key, k)
        top.rect("met3", lo, yt - 0.2, hi, yt + 0.2)
        for x, y_pin in pins_in[key][net]:
            y_pin += row_y[key[0]]
            if key[1] == "up":
                top.rect("met2", x - 0.15, y_pin - 0.16, x + 0.15, yt + 0.185)
            else:
                top.rect("met2", x - 0.15, yt - 0.185, x + 0.15, y_pin + 0.16)
            top.square("via2", x, yt, 0.2)
        if net in spines:
            top.square("via3", spines[net], yt, 0.2)
            low, high = spine_y.get(net, (yt, yt))
            spine_y[net] = (min(low, yt), max(high, yt))
        if net in ports and net not in labelled:
            top.labels.append((net, snap(lo + 0.3), yt))
            labelled.add(net)
    for net, (low, high) in spine_y.items():
        x = spines[net]
        top.rect("met4", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    return top


# OUTPUT

def main():
    devices, ports = read_netlist(NETLIST)
    for specs in ROWS:
        for spec in specs:
            names = [n for item in spec[-1] for n in ([item] if isinstance(item, str) else item)]
            unknown = [n for n in names if n.lstrip("~").split("/")[0] not in devices]
            if unknown:
                sys.exit("placed but not in the netlist: " + " ".join(unknown))
    used = {}
    rows = []
    for specs in ROWS:
        row = Block()
        x = 0.0
        for spec in specs:
            group = build_group(spec, devices, used)
            gx0, gy0, gx1, gy1 = group.bbox()
            row.place(group, x - gx0, -gy0)
            x += gx1 - gx0 + 1.0
        rows.append(row)
    missing = [name for name in devices if abs(used.get(name, 0) - 1) > 1e-6]
    if missing:
        sys.exit("not placed exactly once: " + " ".join(missing))

    top = route(rows, ports)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(CELL)
    for layer, x0, y0, x1, y1 in top.rects:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for net, x, y in top.labels:
        cell.add(gdstk.Label(net, (x, y), layer=MET3_TEXT[0], texttype=MET3_TEXT[1]))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{CELL}: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    picture()


def picture():
    try:
        import klayout.lay as lay
    except ImportError:
        print(f"no klayout module, {PNG.name} left as it was")
        return
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1200, 1200)


if __name__ == "__main__":
    main()
