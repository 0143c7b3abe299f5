import math
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import loops_peak  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

STAGE = """xcinp inp acp sky130_fd_pr__cap_mim_m3_1 w=80 l=200
xcinn inn acn sky130_fd_pr__cap_mim_m3_1 w=80 l=200
xm2cp k2cp dcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcbcp dcp fcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm4cp k4cp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.35"""


# HELD TIES AND FORCING

def test_coupled_finds_a_mim_either_way_round():
    assert loops_peak.coupled(STAGE, "fcp", "dcp")
    assert loops_peak.coupled(STAGE, "acp", "inp")
    assert not loops_peak.coupled(STAGE, "k2cp", "dcp")


def test_held_tie_follows_its_plate_and_forcing_crosses_the_mims():
    lines = loops_peak.held_ties(STAGE)
    assert "btie_fcp tie_fcp 0 v = v(vb4c) + {hold} * (v(dcp) - {dcp_idle})" in lines
    assert "rtie_fcp fcp tie_fcp 1g noisy=0" in lines
    assert "iforce_inp inp acp dc {1 * force}" in lines
    assert "iforce_inn inn acn dc {-1 * force}" in lines
    assert len(lines) == 4


def test_dc_coupled_stage_gets_no_forcing_source():
    body = "\n".join(line for line in STAGE.split("\n") if not line.startswith("xcin"))
    assert not any(line.startswith("iforce") for line in loops_peak.held_ties(body))


def test_floating_gate_without_its_mim_fails():
    body = STAGE.replace("xcbcp dcp fcp", "xcbcp dcp other")
    with pytest.raises(ValueError):
        loops_peak.held_ties(body)


def test_stage_parameters():
    assert "force=0 " in loops_peak.stage_params(1)
    assert "force={force3} " in loops_peak.stage_params(3)
    assert "dcp_idle={idle2_dcp}" in loops_peak.stage_params(2)


def test_calibration_drives_both_peaks_with_their_sign():
    positive = loops_peak.calibration(1)
    negative = loops_peak.calibration(-1)
    assert "alterparam drive = 0.8" in positive and "alterparam force2 = 8e-06" in positive
    assert "alterparam drive = -0.8" in negative and "alterparam force3 = -8e-06" in negative
    assert positive[-2:] == ["reset", "op"]


def test_models_of_a_missing_device_fails():
    blocks = {"sulag_stage1": STAGE, "sulag_stage": STAGE}
    with pytest.raises(ValueError):
        loops_peak.models_of(blocks)


# PRINTED OPERATING POINT

def test_printed_values_are_read():
    values = loops_peak.read_printed(CASES / "op_print.txt", ["out1", "i1_m2cp"])
    assert values["out1"] == pytest.approx(0.79999754342)
    assert values["i1_m2cp"] == pytest.approx(36.899034836e-6)


def test_missing_value_fails():
    with pytest.raises(ValueError):
        loops_peak.read_printed(CASES / "op_print.txt", ["out1", "out2"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        loops_peak.read_printed(CASES / "op_print_garbled.txt", ["out1"])


def test_missing_file_fails():
    with pytest.raises(OSError):
        loops_peak.read_printed(CASES / "no_such_file.txt", ["out1"])


# WORST MARGIN

def test_worst_margin_in_both_orders():
    assert loops_peak.worst([42.0, -5.6, 36.9]) == -5.6
    assert loops_peak.worst([-5.6, 36.9, 42.0]) == -5.6


def test_unjudged_margin_makes_the_worst_nan():
    assert math.isnan(loops_peak.worst([42.0, math.nan]))


def test_no_margins_fail():
    with pytest.raises(ValueError):
        loops_peak.worst([])
