import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import loops  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def injections(gain, driver_admittance, load_admittance):
    """Both probe runs of a break between a transconductance driver and a load.

    The driver puts -gain * v(sense) into its own node, which has
    driver_admittance to ground; the sensing side has load_admittance. The
    true loop gain is gain / (driver_admittance + load_admittance).
    """
    total = gain + driver_admittance + load_admittance
    forward = driver_admittance / total
    back = forward - 1
    # Current injection: the probe source carries current from the sensing
    # side to the driving side.
    node = 1 / total
    probe = 1 - node * load_admittance
    return forward, back, probe


def two_pole_loop(frequency, dc_gain, pole1, pole2):
    s = 2j * math.pi * np.asarray(frequency)
    gain = dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    driver = 1e-6 * (1 + s / (2 * math.pi * 1e5))
    load = 2e-6 + s * 1e-13
    true = gain * 1e-6 / (driver + load)
    return injections(gain * 1e-6, driver, load), true


# LOOP GAIN

def test_double_injection_recovers_known_loop():
    frequency = np.logspace(3, 9, 400)
    (forward, back, probe), true = two_pole_loop(frequency, 3e3, 1e4, 5e7)
    assert np.allclose(loops.loop_gain(forward, back, probe), true, rtol=1e-9)


def test_double_injection_sign():
    # Negative feedback gives a positive loop gain at low frequency.
    forward, back, probe = injections(1e-3, 1e-6, 1e-6)
    assert loops.loop_gain(forward, back, probe).real == pytest.approx(500, rel=1e-9)
    forward, back, probe = injections(-1e-3, 1e-6, 1e-6)
    assert loops.loop_gain(forward, back, probe).real == pytest.approx(-500, rel=1e-9)


def test_zero_forward_voltage_fails():
    with pytest.raises(ValueError):
        loops.loop_gain([0.0], [-1.0], [0.5])


# PHASE MARGIN

def test_phase_margin_of_two_pole_loop():
    # Unity crossing of 1e3 / ((1 + jf/1e3)(1 + jf/1e6)) near 0.786 MHz, 51.8 degrees
    frequency = np.logspace(2, 9, 2000)
    s = 1j * frequency
    gain = 1e3 / ((1 + s / 1e3) * (1 + s / 1e6))
    crossing = frequency[np.argmin(abs(abs(gain) - 1))]
    expected = 180 + math.degrees(np.angle(gain[np.argmin(abs(abs(gain) - 1))]))
    assert crossing == pytest.approx(0.786e6, rel=0.01)
    assert loops.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)
    assert loops.phase_margin(frequency, gain) == pytest.approx(51.8, abs=0.5)


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    # Each crossing falls halfway between two points, so its phase is their mean.
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([2, 0.5, 2, 0.5, 0.1])
    early = magnitude * np.exp(1j * np.radians([-100, -140, -60, -60, -90]))
    late = magnitude * np.exp(1j * np.radians([-20, -100, -100, -140, -90]))
    assert loops.phase_margin(frequency, early) == pytest.approx(60)
    assert loops.phase_margin(frequency, late) == pytest.approx(60)


def test_loop_below_unity_everywhere_has_no_crossing():
    frequency = np.logspace(3, 9, 50)
    assert loops.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6)) == 180


def test_loop_above_unity_at_the_end_cannot_be_judged():
    frequency = np.logspace(3, 9, 50)
    assert math.isnan(loops.phase_margin(frequency, 1e6 / (1 + 1j * frequency / 1e6)))


def test_phase_margin_rejects_falling_frequency():
    with pytest.raises(ValueError):
        loops.phase_margin([1e6, 1e3], [2.0, 0.5])


# COMPLEX WRDATA

def test_complex_wrdata_reads_pairs():
    frequency, data = measure.read_wrdata_complex(CASES / "ac_complex.txt")
    assert list(frequency) == [1e3, 1e4]
    assert data[0, 0] == pytest.approx(0.5 - 0.25j)
    assert data[1, 1] == pytest.approx(-2e-4 + 1e-5j)


@pytest.mark.parametrize("name", ["ac_complex_unpaired.txt", "ac_complex_garbled.txt", "measure_truncated.txt"])
def test_complex_wrdata_bad_files_fail(name):
    with pytest.raises(ValueError):
        measure.read_wrdata_complex(CASES / name)


def test_complex_wrdata_missing_file_fails():
    with pytest.raises(OSError):
        measure.read_wrdata_complex(CASES / "no_such_file.txt")


# PROBED NETLIST

def test_break_moves_only_the_named_terminals():
    block = "xm1 d g outp outp pfet w=1\nxm2 outp g s b nfet w=1"
    broken = loops.break_terminals(block, "vf", [("outp", ["xm1"])])
    assert broken.split("\n")[0].split()[1:5] == ["d", "g", "brk_vf0", "brk_vf0"]
    assert broken.split("\n")[1] == "xm2 outp g s b nfet w=1"


@pytest.mark.parametrize("sides", [[("outp", ["xm9"])], [("cfp", ["xm1"])]])
def test_break_of_a_missing_device_or_net_fails(sides):
    with pytest.raises(ValueError):
        loops.break_terminals("xm1 d g outp outp pfet w=1", "vf", sides)
