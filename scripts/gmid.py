#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import read_wrdata  # noqa: E402

LENGTHS = [0.15, 0.25, 0.5, 1, 2, 4]  # um
WIDTH = 5.0  # um
EXTENSION = 0.29  # um of diffusion past the gate
CORNER_TEMPS = {"tt": 27, "ss": 0, "ff": 70, "sf": 27, "fs": 27}
SUMMARY_LENGTHS = [0.15, 0.5, 1, 2]
SUMMARY_GMID = [8, 12, 16, 20]
QUANTITIES = ["id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo"]
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def tag(length):
    return f"{round(length * 100):03d}"


def vector(kind, length, quantity):
    return f"@m.x{kind}{tag(length)}.m{DEVICES[kind]}[{quantity}]"


def deck(corner, temp, step):
    area = WIDTH * EXTENSION
    perimeter = 2 * (WIDTH + EXTENSION)
    geometry = f"w={WIDTH:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    lines = [
        f"gm/ID sweep of nfet_01v8 and pfet_01v8 at {corner}, {temp} C",
        f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".temp {temp}",
        "",
        "* NMOS, source and body at ground",
        "vgn gn 0 0",
        "vdn dn 0 0.9",
    ]
    lines += [f"xnfet{tag(length)} dn gn 0 0 {DEVICES['nfet']} l={length:g} {geometry}" for length in LENGTHS]
    lines += [
        "",
        "* PMOS, source and body at 1.8 V, vsg sweeps the gate down",
        "vsp sp 0 1.8",
        "vsg sp gp 0",
        "vdp dp 0 0.9",
    ]
    lines += [f"xpfet{tag(length)} dp gp sp sp {DEVICES['pfet']} l={length:g} {geometry}" for length in LENGTHS]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for kind, source in [("nfet", "vgn"), ("pfet", "vsg")]:
        saved = [vector(kind, length, quantity) for length in LENGTHS for quantity in QUANTITIES]
        lines.append("save " + " ".join(saved))
        lines.append(f"dc {source} 0 1.8 {step:g}")
        names = []
        for length in LENGTHS:
            for quantity in QUANTITIES:
                name = f"{quantity}_{tag(length)}"
                lines.append(f"let {name} = {vector(kind, length, quantity)}")
                names.append(name)
        lines.append(f"wrdata {kind}_{corner}.dat " + " ".join(names))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def table(scale, vectors, kind):
    rows = []
    for length in LENGTHS:
        values = {quantity: vectors[f"{quantity}_{tag(length)}"] for quantity in QUANTITIES}
        current = np.abs(values["id"])
        gm = np.abs(values["gm"])
        # BSIM4 cgg is intrinsic only, so the overlap terms are added back.
        cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gmid = gm / current
            ft = gm / (2 * math.pi * cgg)
            gain = gm / values["gds"]
        vth = np.abs(values["vth"]) if kind == "pfet" else values["vth"]
        for index in range(len(scale)):
            rows.append((length, scale[index], current[index] / WIDTH * 1e6, gmid[index],
                         ft[index] / 1e9, gain[index], vth[index]))
    return np.array(rows)


def write_csv(path, rows):
    header = "L_um,VGS_V,ID_per_W_uA_per_um,gm_per_ID_per_V,ft_GHz,gm_per_gds,VTH_V"
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def at_gmid(rows, length, target):
    """Interpolate at the highest VGS where gm/ID falls through target."""
    block = rows[np.isclose(rows[:, 0], length)]
    gmid = block[:, 3]
    # The pfet's gm/ID has a hump in weak inversion, so the last crossing is taken.
    above = np.flatnonzero(gmid >= target)
    if len(above) == 0 or above[-1] == len(gmid) - 1:
        return [math.nan] * 3
    first, second = above[-1], above[-1] + 1
    weight = (gmid[first] - target) / (gmid[first] - gmid[second])
    return [float(block[first, column] + weight * (block[second, column] - block[first, column]))
            for column in (2, 4, 5)]


def summary(rows, kind, corner, temp):
    print(f"{kind} {corner} {temp} C (W = {WIDTH:g} um): ID/W uA/um, ft GHz, gm/gds at each gm/ID")
    heading = f"{'L um':>5} {'VTH V':>6} " + " ".join(f"{f'gm/ID={target}':>20}" for target in SUMMARY_GMID)
    print(heading)
    for length in SUMMARY_LENGTHS:
        block = rows[np.isclose(rows[:, 0], length)]
        vth = float(np.interp(0.9, block[:, 1], block[:, 6]))
        cells = []
        for target in SUMMARY_GMID:
            density, ft, gain = at_gmid(rows, length, target)
            cells.append(f"{density:7.3g} {ft:5.3g} {gain:5.3g}")
        print(f"{length:5g} {vth:6.3f} " + " ".join(f"{cell:>20}" for cell in cells))
    print()


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's 1.8 V MOS devices")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNER_TEMPS))
    parser.add_argument("--temp", type=float, help="default: 27 C, 0 C at ss, 70 C at ff")
    parser.add_argument("--step", type=float, default=0.005, help="VGS step in V")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    temp = args.temp if args.temp is not None else CORNER_TEMPS[args.corner]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    deck_path = out / f"gmid_{args.corner}.sp"
    deck_path.write_text(deck(args.corner, f"{temp:g}", args.step))

    # Stale data must never pass as this run's
    for kind in DEVICES:
        (out / f"{kind}_{args.corner}.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out, capture_output=True, text=True)
    (out / f"gmid_{args.corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck_path} (see gmid_{args.corner}.log)")

    for kind in DEVICES:
        names = [f"{quantity}_{tag(length)}" for length in LENGTHS for quantity in QUANTITIES]
        scale, vectors = read_wrdata(out / f"{kind}_{args.corner}.dat", names)
        rows = table(scale, vectors, kind)
        write_csv(out / f"{kind}_{args.corner}.csv", rows)
        summary(rows, kind, args.corner, f"{temp:g}")


if __name__ == "__main__":
    main()
