import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_attack  # noqa: E402

VDD = 1.8
RISES = [(0, 0.75e-3), (60e-6, 2.372e-3), (100e-6, 2.819e-3), (132e-6, 8.914e-3)]
ONE_STEP_LEVELS = [(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67), (100e-6, 0.8), (104.5e-6, 0.25),
                   (132e-6, 0.79)]
ONE_STEP_CODES = [(20e-6, 6), (64.5e-6, 5), (104.5e-6, 4)]


def write_run(path, levels, codes, env=RISES, ready_s=30e-6, stop=164e-6, glitch=None):
    """A run whose output peak, code and input amplitude follow the given (start time,
    value) lists, with ready rising at ready_s; glitch is a (time, code) held for 40 ns."""
    t = np.arange(0, stop, 20e-9)
    w = 2 * math.pi * post_attack.IF_HZ

    def steps(pairs, dtype=float):
        values = np.zeros_like(t, dtype=dtype)
        for start, value in pairs:
            values[t >= start] = value
        return values

    code = steps(codes, int)
    if glitch:
        code[(t >= glitch[0]) & (t < glitch[0] + 40e-9)] = glitch[1]
    columns = {
        "out": steps(levels) * np.sin(w * t),
        "v(env)": steps(env),
        "v(en)": np.where(t >= 4.2e-6, VDD, 0.0),
        "v(ready)": np.where(t >= ready_s, VDD, 0.0),
    }
    for bit in range(3):
        columns[f"v(gain_code{bit})"] = ((code >> bit) & 1) * VDD
    names = post_attack.NAMES
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in names])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def figures(tmp_path, **kwargs):
    path = tmp_path / "attack.dat"
    write_run(path, **kwargs)
    return post_attack.attack_figures(path, VDD)


def test_one_step_each(tmp_path):
    results = figures(tmp_path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES)
    assert [r["rise_s"] for r in results] == pytest.approx([60e-6, 132e-6], abs=0.1e-6)
    assert results[0]["out_before_v"] == pytest.approx(0.67, rel=0.01)
    assert results[1]["out_before_v"] == pytest.approx(0.25, rel=0.01)
    assert [r["code_before"] for r in results] == [6, 4]
    assert [r["steps"] for r in results] == [1, 0]
    assert [r["false_steps"] for r in results] == [0, 0]
    assert results[0]["attack_s"] == pytest.approx(4.5e-6, abs=2.1e-6)


def test_bit_skew_is_not_a_step(tmp_path):
    results = figures(tmp_path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES,
                      glitch=(64.5e-6 - 40e-9, 7))
    assert results[0]["steps"] == 1


def test_second_step_inside_window_counts(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67),
                                        (71.5e-6, 0.21)],
                      codes=[(20e-6, 6), (64.5e-6, 5), (71.5e-6, 4)])
    assert results[0]["steps"] == 2
    assert results[0]["false_steps"] == 1
    assert results[0]["attack_s"] == pytest.approx(4.5e-6, abs=2.1e-6)


def test_second_step_called_for_by_the_output(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.72),
                                        (71.5e-6, 0.23)],
                      codes=[(20e-6, 6), (64.5e-6, 5), (71.5e-6, 4)])
    assert results[0]["steps"] == 2
    assert results[0]["false_steps"] == 0


def test_hunt_back_up_sets_attack(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67),
                                        (71.5e-6, 0.12), (96e-6, 0.67)],
                      codes=[(20e-6, 6), (64.5e-6, 5), (71.5e-6, 4), (96e-6, 5)])
    assert results[0]["steps"] == 3
    assert results[0]["false_steps"] == 2
    assert results[0]["attack_s"] == pytest.approx(36e-6, abs=2.1e-6)


def test_worst_rise_is_printed_in_either_order(tmp_path, capsys):
    late = [(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67), (132e-6, 1.62), (136.5e-6, 0.6),
            (143.5e-6, 0.19)]
    early = [(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67), (71.5e-6, 0.19), (132e-6, 0.6),
             (136.5e-6, 0.6)]
    for levels, codes in ((late, [(20e-6, 6), (64.5e-6, 5), (136.5e-6, 4), (143.5e-6, 3)]),
                          (early, [(20e-6, 6), (64.5e-6, 5), (71.5e-6, 4), (136.5e-6, 3)])):
        write_run(tmp_path / "attack.dat", levels=levels, codes=codes)
        post_attack.main(tmp_path, VDD)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["steps_max"]) == 2
        assert float(printed["false_steps"]) == 1


def test_never_back_in_window_fails(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.67), (60e-6, 1.62)], codes=[(20e-6, 6)])
    assert math.isinf(results[0]["attack_s"])
    assert results[0]["steps"] == 0


def test_rise_without_ready_fails(tmp_path):
    results = figures(tmp_path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES, ready_s=55e-6)
    assert math.isinf(results[0]["attack_s"]) and math.isinf(results[0]["false_steps"])
    assert results[1]["steps"] == 0


def test_rise_soon_after_a_step_takes_the_new_plateau(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.67), (60e-6, 1.62), (64.5e-6, 0.67),
                                        (100e-6, 0.8), (126.5e-6, 0.3), (132e-6, 0.95)],
                      codes=[(20e-6, 6), (64.5e-6, 5), (126.5e-6, 4)])
    assert results[1]["code_before"] == 4
    assert results[1]["out_before_v"] == pytest.approx(0.3, rel=0.02)
    assert results[1]["attack_s"] == pytest.approx(0, abs=2.1e-6)
    assert results[1]["steps"] == 0


def test_rise_from_a_lower_code_counts(tmp_path):
    results = figures(tmp_path, levels=[(0, 0.25), (60e-6, 0.79), (100e-6, 0.94),
                                        (104.5e-6, 0.3)],
                      codes=[(20e-6, 5), (104.5e-6, 4)])
    assert [r["code_before"] for r in results] == [5, 4]
    assert [r["steps"] for r in results] == [0, 0]


def test_fall_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES,
                env=[(0, 0.75e-3), (60e-6, 0.237e-3)])


def test_no_big_rise_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES,
                env=[(0, 0.75e-3), (60e-6, 0.89e-3)])


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "attack.dat"
    write_run(path, levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES)
    lines = path.read_text().splitlines()
    lines[300] = "1e-6 garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_attack.attack_figures(path, VDD)


def test_missing_run_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        post_attack.attack_figures(tmp_path / "attack.dat", VDD)


def test_prints(tmp_path, capsys):
    write_run(tmp_path / "attack.dat", levels=ONE_STEP_LEVELS, codes=ONE_STEP_CODES)
    post_attack.main(tmp_path, VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["attack_us"]) == pytest.approx(4.5, abs=2.1)
    assert float(printed["false_steps"]) == 0
    assert float(printed["steps_max"]) == 1
    assert float(printed["rise0_out_before_mv"]) == pytest.approx(670, rel=0.01)
