import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stress"


def chip_devices():
    blocks = stress.subcircuits((CASES / "netlist.sp").read_text())
    return stress.mosfets(blocks, "chip", ["a", "y", "vdd", "0"], "xdut.")


def test_devices_and_their_nodes():
    devices = dict(chip_devices())
    assert devices == {
        "xdut.xleft.xn1": ["a", "xdut.mid", "xdut.xleft.inner", "0"],
        "xdut.xleft.xp1": ["xdut.xleft.inner", "y", "vdd", "vdd"],
        "xdut.xright.xn1": ["xdut.mid", "y", "xdut.xright.inner", "0"],
        "xdut.xright.xp1": ["xdut.xright.inner", "a", "vdd", "vdd"],
    }


def test_pairs_skip_shorted_terminals():
    pairs = stress.node_pairs(chip_devices())
    assert ("vdd", "vdd") not in pairs
    assert ("vdd", "xdut.xleft.inner") in pairs
    assert len(pairs) == len(set(pairs))


@pytest.mark.parametrize("order", [(0.5, 2.5), (2.5, 0.5)])
def test_worst_device_in_either_order(order):
    devices = chip_devices()
    pair_max = {pair: 1.0 for pair in stress.node_pairs(devices)}
    pair_max[("vdd", "xdut.xleft.inner")] = order[0]
    pair_max[("vdd", "xdut.xright.inner")] = order[1]
    device, terminals, value = stress.worst_device(devices, pair_max)
    assert value == max(order)
    assert device == ("xdut.xleft.xp1" if order[0] > order[1] else "xdut.xright.xp1")
    assert terminals == "ds"


def test_unknown_subcircuit_fails():
    blocks = stress.subcircuits("\n.subckt top a\nxu a nothing\n.ends\n")
    with pytest.raises(ValueError):
        stress.mosfets(blocks, "top", ["a"])


def test_port_count_mismatch_fails():
    blocks = stress.subcircuits((CASES / "netlist.sp").read_text())
    with pytest.raises(ValueError):
        stress.mosfets(blocks, "chip", ["a", "y"])


def test_read_pairs(tmp_path):
    log = tmp_path / "stress.log"
    log.write_text("note\npair a b 1.25\npair 0 vdd 1.98\n")
    assert stress.read_pairs(log) == {("a", "b"): 1.25, ("0", "vdd"): 1.98}


@pytest.mark.parametrize("line", ["pair a b", "pair a b nan", "pair a b 1.0 extra"])
def test_read_pairs_garbled_fails(tmp_path, line):
    log = tmp_path / "stress.log"
    log.write_text(line + "\n")
    with pytest.raises(ValueError):
        stress.read_pairs(log)
