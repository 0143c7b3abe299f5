import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fvb  # noqa: E402
import loops  # noqa: E402

NAMES = list(fvb.FVB.values())


def schematic(name):
    block = loops.subcircuits((ROOT / "spice" / f"{name}.spice").read_text())[name]
    return re.sub(r"\n\+", " ", block)


def device(block, name):
    return next(line.split() for line in block.split("\n") if line.split() and line.split()[0] == name)


# PROBED NETLIST

def test_diode_keeps_its_drain_on_fvb():
    block = fvb.probed(schematic("sulag_stage"), "sulag_stage")
    assert device(block, "xm1xk")[1:3] == ["fvb", "brk_fv0"]
    assert device(block, "xm1x")[2] == "brk_fv0"
    assert device(block, "xnfv")[1] == "fvb"
    assert "vprobe_fv0 brk_fv0 fvb dc 0 ac 0" in block
    assert block.split("\n")[0].startswith(".subckt sulag_stage_probe ")


def test_stage1_opens_at_the_replica_follower():
    block = fvb.probed(schematic("sulag_stage1"), "sulag_stage1")
    assert device(block, "xmfr")[2] == "brk_fv0"
    assert device(block, "xnfr")[1] == "fvb"
    assert "rtie_fvp fvp fvb 1g noisy=0" in block


def test_missing_device_fails():
    block = schematic("sulag_stage").replace("\nxm1x ", "\nxm1y ")
    with pytest.raises(ValueError):
        fvb.probed(block, "sulag_stage")


def test_gate_off_fvb_fails():
    block = schematic("sulag_stage1").replace("xmfr vss fvb sfr", "xmfr vss sfr fvb")
    with pytest.raises(ValueError):
        fvb.probed(block, "sulag_stage1")


# START-UP

def write_startup(folder, closed=0.3, tau=1e-6, kicks=None, stop=fvb.END_S):
    """fvb rising from 0 with time constant tau after en, each stage kicked at its release.

    kicks maps a stage to (share of fvb, decay time) of a step at its release.
    """
    kicks = kicks or {}
    t = np.linspace(0, stop, int(stop / 5e-9) + 1)
    rows = {}
    for stage, name in fvb.FVB.items():
        rise = 1 - np.exp(-np.clip(t - fvb.EN_S, 0, None) / tau)
        share, decay = kicks.get(stage, (0.0, 1e-6))
        after = np.clip(t - fvb.RELEASE_S[stage], 0, None)
        kick = np.where(t > fvb.RELEASE_S[stage], share * np.exp(-after / decay), 0.0)
        rows[name] = closed * (rise + kick)
    lines = [" ".join(["time"] + NAMES)]
    lines += [" ".join(f"{value:.9e}" for value in [t[i]] + [rows[name][i] for name in NAMES])
              for i in range(t.size)]
    (folder / "fvb_tran.dat").write_text("\n".join(lines) + "\n")
    (folder / "fvb_op.dat").write_text(" ".join(NAMES) + "\n" + " ".join([f"{closed:.9e}"] * 3) + "\n")


def test_known_startup(tmp_path):
    write_startup(tmp_path, tau=1e-6)
    figures = fvb.startup_figures(tmp_path)
    # exp(-x/tau) falls under 1 % after tau ln(100)
    for stage in fvb.STAGES:
        assert figures[stage]["startup"] == pytest.approx(math.log(100) * 1e-6, rel=0.01)
        assert figures[stage]["closed"] == pytest.approx(0.3)


def test_kick_at_release(tmp_path):
    write_startup(tmp_path, tau=0.5e-6, kicks={2: (0.05, 0.2e-6)})
    figures = fvb.startup_figures(tmp_path)
    # a 5 % kick decaying in 0.2 us is back under 1 % after 0.2 ln(5) us
    expected = fvb.RELEASE_S[2] - fvb.EN_S + 0.2e-6 * math.log(5)
    assert figures[2]["settled"] == pytest.approx(expected, abs=0.02e-6)
    assert figures[2]["release_error"] == pytest.approx(0.0, abs=1e-3)
    assert figures[1]["settled"] == pytest.approx(0.5e-6 * math.log(100), rel=0.02)


def test_unsettled_at_release(tmp_path):
    write_startup(tmp_path, tau=3e-6)
    figures = fvb.startup_figures(tmp_path)
    # 10 us after en the error is still exp(-10/3), 3.6 %
    assert math.isinf(figures[1]["startup"])
    assert figures[1]["release_error"] == pytest.approx(-math.exp(-10 / 3), rel=0.01)


def test_short_run_fails(tmp_path):
    write_startup(tmp_path, stop=15e-6)
    with pytest.raises(ValueError):
        fvb.startup_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_startup(tmp_path)
    lines = (tmp_path / "fvb_tran.dat").read_text().splitlines()
    lines[100] = "5e-7 garbled"
    (tmp_path / "fvb_tran.dat").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        fvb.startup_figures(tmp_path)


# LOOP GAIN

def write_loop(folder, tag, dc_gain, pole1, pole2):
    """Both probe runs of a two-pole loop opened between a transconductor and a gate."""
    frequency = np.logspace(3, 9, 121)
    s = 2j * math.pi * frequency
    gm = 1.1e-6 * dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    driver = np.full_like(s, 1e-6)
    load = np.full_like(s, 1e-7)
    total = gm + driver + load
    forward = driver / total
    probe = 1 - load / total
    for kind, (volt, current) in enumerate(((forward, np.zeros_like(forward)), (np.zeros_like(probe), probe))):
        lines = ["frequency v(x) v(x) i(v) i(v)"]
        lines += [f"{f:.9e} {v.real:.12e} {v.imag:.12e} {c.real:.12e} {c.imag:.12e}"
                  for f, v, c in zip(frequency, volt, current)]
        (folder / f"{tag}k{kind}.dat").write_text("\n".join(lines) + "\n")
    return (gm / (driver + load))[0]


def write_loops(folder, worst_stage):
    for state in fvb.RESETS:
        for stage in fvb.PROBED:
            # 1e3 with poles at 1 kHz and 1 MHz gives 51.8 degrees; a
            # second pole at 100 MHz gives about 89.
            pole2 = 1e6 if stage == worst_stage and state == "open" else 1e8
            write_loop(folder, f"fv{stage}{state}", 1e3, 1e3, pole2)


def figures_of(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_loop_gain_and_margin(tmp_path):
    write_loops(tmp_path, worst_stage=3)
    figures = fvb.loop_figures(tmp_path)
    gain_db, margin = figures[(3, "open")]
    # read at 1 kHz, on the first pole
    assert gain_db == pytest.approx(60 - 10 * math.log10(2), abs=0.1)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert figures[(1, "closed")][1] == pytest.approx(89.4, abs=0.5)


@pytest.mark.parametrize("worst_stage", [1, 3])
def test_worst_margin_in_both_orders(tmp_path, capsys, worst_stage):
    write_startup(tmp_path)
    write_loops(tmp_path, worst_stage)
    fvb.report(tmp_path)
    figures = figures_of(capsys)
    assert figures["fvb_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures[f"fvb_stage{worst_stage}_open_pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_loop_without_crossing_reads_180(tmp_path):
    write_loops(tmp_path, worst_stage=3)
    write_loop(tmp_path, "fv1closed", 0.5, 1e3, 1e6)
    gain_db, margin = fvb.loop_figures(tmp_path)[(1, "closed")]
    assert gain_db == pytest.approx(20 * math.log10(0.5) - 10 * math.log10(2), abs=0.1)
    assert margin == 180


def test_missing_loop_run_fails(tmp_path):
    write_loops(tmp_path, worst_stage=1)
    (tmp_path / "fv3openk1.dat").unlink()
    with pytest.raises(OSError):
        fvb.loop_figures(tmp_path)


def test_startup_worst_in_both_orders(tmp_path, capsys):
    write_loops(tmp_path, worst_stage=1)
    write_startup(tmp_path, tau=0.5e-6, kicks={3: (0.05, 0.2e-6)})
    fvb.report(tmp_path)
    first = figures_of(capsys)["fvb_settled_us"]
    write_startup(tmp_path, tau=0.5e-6, kicks={1: (0.05, 0.2e-6)})
    fvb.report(tmp_path)
    second = figures_of(capsys)["fvb_settled_us"]
    assert first == pytest.approx((fvb.RELEASE_S[3] - fvb.EN_S + 0.2e-6 * math.log(5)) * 1e6, abs=0.02)
    assert second == pytest.approx((fvb.RELEASE_S[1] - fvb.EN_S + 0.2e-6 * math.log(5)) * 1e6, abs=0.02)
