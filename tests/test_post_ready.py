import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_ready  # noqa: E402

VDD = 1.8
SPANS = [(5e-6, 95e-6), (105e-6, 195e-6)]


def columns(peaks=(0.4, 0.4), ready_after=(25e-6, 25e-6), late_step=None):
    """Two wake-ups with a 500 kHz output of the given peaks; code 4, then 0.

    late_step is (span index, time after rise, peak after it) for a step from
    the span's code to one lower.
    """
    t = np.linspace(0, 200e-6, 40001)
    envelope = np.zeros(t.size)
    en = np.zeros(t.size)
    ready = np.zeros(t.size)
    code = np.zeros(t.size, dtype=int)
    for index, ((rise, fall), peak, after) in enumerate(zip(SPANS, peaks, ready_after)):
        inside = (t >= rise) & (t < fall)
        envelope[inside] = peak
        en[inside] = VDD
        ready[inside & (t >= rise + after)] = VDD
        code[inside] = 4 if index == 0 else 1
    if late_step is not None:
        index, when, peak = late_step
        later = (t >= SPANS[index][0] + when) & (t < SPANS[index][1])
        envelope[later] = peak
        code[later] -= 1
    data = {"out": envelope * np.sin(2 * math.pi * post_ready.IF_HZ * t), "v(en)": en,
            "v(ready)": ready}
    for bit, name in enumerate(["v(gain_code0)", "v(gain_code1)", "v(gain_code2)"]):
        data[name] = np.where((code >> bit) & 1, VDD, 0.0)
    return t, data


def run(tmp_path, capsys, t, data):
    rows = [" ".join(["time"] + post_ready.NAMES)]
    rows += [" ".join(f"{v:.9e}" for v in [t[i]] + [data[n][i] for n in post_ready.NAMES])
             for i in range(t.size)]
    (tmp_path / "ready.dat").write_text("\n".join(rows) + "\n")
    post_ready.main(tmp_path, VDD)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_wake_ups(tmp_path, capsys):
    lines = run(tmp_path, capsys, *columns(peaks=(0.45, 0.6), ready_after=(30e-6, 40e-6)))
    assert float(lines["in5_ready_us"]) == pytest.approx(30, abs=0.02)
    assert float(lines["in300_ready_us"]) == pytest.approx(40, abs=0.02)
    assert float(lines["out_min_mv"]) == pytest.approx(450, rel=0.01)
    assert float(lines["out_max_mv"]) == pytest.approx(600, rel=0.01)
    assert lines["in5_code_at_ready"] == "4"
    assert lines["in300_code_at_end"] == "1"
    assert lines["in300_steps_after_ready"] == "0"
    assert float(lines["steps_after_ready"]) == 0


def test_step_after_ready_that_leaves_the_window(tmp_path, capsys):
    lines = run(tmp_path, capsys, *columns(peaks=(0.45, 1.1), late_step=(1, 50e-6, 0.35)))
    assert float(lines["out_max_mv"]) == pytest.approx(1100, rel=0.01)
    assert float(lines["out_min_mv"]) == pytest.approx(350, rel=0.01)
    assert lines["in300_steps_after_ready"] == "1"
    assert lines["in300_code_at_end"] == "0"


@pytest.mark.parametrize("index", [0, 1])
def test_most_steps_in_either_wake_up(tmp_path, capsys, index):
    t, data = columns(late_step=(index, 50e-6, 0.35))
    later = (t >= SPANS[index][0] + 60e-6) & (t < SPANS[index][1])
    bits = ["v(gain_code0)", "v(gain_code1)", "v(gain_code2)"]
    code = sum(((data[name] > VDD / 2) << bit) for bit, name in enumerate(bits))
    code[later] -= 1
    for bit, name in enumerate(bits):
        data[name] = np.where((code >> bit) & 1, VDD, 0.0)
    lines = run(tmp_path, capsys, t, data)
    assert float(lines["steps_after_ready"]) == 2


@pytest.mark.parametrize("peaks", [(0.2, 0.8), (0.8, 0.2)])
def test_worst_in_either_order(tmp_path, capsys, peaks):
    lines = run(tmp_path, capsys, *columns(peaks=peaks))
    assert float(lines["out_min_mv"]) == pytest.approx(200, rel=0.01)
    assert float(lines["out_max_mv"]) == pytest.approx(800, rel=0.01)


@pytest.mark.parametrize("never", [0, 1])
def test_never_ready_fails_both_figures(tmp_path, capsys, never):
    after = [25e-6, 25e-6]
    after[never] = 1.0
    lines = run(tmp_path, capsys, *columns(ready_after=tuple(after)))
    assert float(lines["out_min_mv"]) < 0
    assert float(lines["out_max_mv"]) > 1e6
    assert float(lines["steps_after_ready"]) > 1e6


def test_one_wake_up_fails(tmp_path, capsys):
    t, data = columns()
    data["v(en)"] = np.where(t < 100e-6, data["v(en)"], 0.0)
    with pytest.raises(ValueError):
        run(tmp_path, capsys, t, data)


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        post_ready.main(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ready.dat").write_text("time out\n0 1 2\n")
    with pytest.raises((KeyError, ValueError)):
        post_ready.main(tmp_path, VDD)
