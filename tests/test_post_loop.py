import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import post_loop  # noqa: E402

VDD = 1.8
STEP_S = 124e-6


def write_run(path, out_peak=0.3, third_dbc=-40.0, ready_s=60e-6, en_rises=(4.2e-6,), supply=90e-6,
              second_after_dbc=None):
    """A wake-up at 300 mV with ready rising at ready_s, code 0, a known output and third
    harmonic, then a fall to 94.87 mV at STEP_S after which the output drops 10 dB, with
    a second harmonic of second_after_dbc in place of the third if it is given."""
    t = np.linspace(0, 164e-6, 32801)
    w = 2 * math.pi * post_loop.IF_HZ
    level = np.where(t < STEP_S, out_peak, out_peak / math.sqrt(10))
    harmonic = 10 ** (third_dbc / 20) * np.sin(3 * w * t)
    if second_after_dbc is not None:
        harmonic = np.where(t < STEP_S, harmonic, 10 ** (second_after_dbc / 20) * np.sin(2 * w * t))
    out = level * (np.sin(w * t) + harmonic)
    en = np.zeros_like(t)
    for index, rise in enumerate(en_rises):
        stop = en_rises[index + 1] - 5e-6 if index + 1 < len(en_rises) else t[-1] + 1
        en[(t >= rise) & (t < stop)] = VDD
    columns = {
        "out": out, "v(env)": np.where(t < STEP_S, 0.3, 0.09487), "v(en)": en,
        "v(ready)": np.where(t >= ready_s, VDD, 0.0),
        "v(gain_code2)": np.zeros_like(t), "v(gain_code1)": np.zeros_like(t),
        "v(gain_code0)": np.zeros_like(t),
        "supply": np.where(t < STEP_S, supply, 2 * supply),
    }
    names = post_loop.NAMES
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in names])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def strong(path):
    time, data = measure.read_wrdata(path, post_loop.NAMES)
    code = measure.code_from_bits(
        [data["v(gain_code2)"], data["v(gain_code1)"], data["v(gain_code0)"]], VDD / 2)
    return post_loop.first_wake(time, dict(data, code=code), STEP_S, VDD)


def test_known_wake(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path)
    figures = strong(path)
    assert figures["wake_s"] == pytest.approx(55.8e-6, abs=0.1e-6)
    assert figures["out_v"] == pytest.approx(0.3, rel=0.01)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert figures["current_a"] == pytest.approx(90e-6, rel=1e-3)
    assert figures["from_ready_max_v"] == pytest.approx(0.3, rel=0.02)
    assert figures["steps_after_ready"] == 0


def test_whole_run(tmp_path, capsys):
    path = tmp_path / "loop.dat"
    write_run(path)
    results, attack, release, figures = post_loop.loop_figures(path, VDD)
    assert [result["settled"] for result in results] == [True, True]
    assert results[1]["amplitude"] == pytest.approx(0.3 / math.sqrt(10), rel=0.01)
    assert attack == [] and release == [math.inf]
    assert figures["wake_s"] == pytest.approx(55.8e-6, abs=0.1e-6)


def test_output_outside_window_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path, out_peak=1.3)
    assert math.isinf(strong(path)["wake_s"])


def test_never_ready_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path, ready_s=1.0)
    assert math.isinf(strong(path)["wake_s"])


def test_two_wakes_fail(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path, en_rises=(4.2e-6, 60e-6))
    with pytest.raises(ValueError):
        strong(path)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[300] = "1e-6 garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_loop.loop_figures(path, VDD)


def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_loop_prints(tmp_path, capsys):
    write_run(tmp_path / "loop.dat")
    post_loop.main(tmp_path, VDD)
    printed = figures_printed(capsys.readouterr().out)
    assert printed["settled_min_mv"] == pytest.approx(300 / math.sqrt(10), rel=0.01)
    assert printed["settled_max_mv"] == pytest.approx(300, rel=0.01)
    assert printed["wake_strong_us"] == pytest.approx(55.8, abs=0.1)
    assert printed["strong_current_ua"] == pytest.approx(90, rel=1e-3)


def test_edge_prints(tmp_path, capsys):
    import post_edge
    write_run(tmp_path / "edge.dat", out_peak=0.5, ready_s=30e-6)
    post_edge.main(tmp_path, VDD)
    printed = figures_printed(capsys.readouterr().out)
    assert printed["settled_min_mv"] == pytest.approx(500 / math.sqrt(10), rel=0.01)
    assert printed["settled_max_mv"] == pytest.approx(500, rel=0.01)
    assert printed["wake_us"] == pytest.approx(25.8, abs=0.1)
    assert "attack_us" not in printed


def test_edge_missing_run_fails(tmp_path):
    import post_edge
    with pytest.raises(OSError):
        post_edge.main(tmp_path, VDD)


def test_plateau_thd_known(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path, second_after_dbc=-30.0)
    results, _, _, _ = post_loop.loop_figures(path, VDD)
    assert results[0]["thd_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert results[1]["thd_dbc"] == pytest.approx(-30.0, abs=0.3)
    assert post_loop.worst_thd(results) == pytest.approx(-30.0, abs=0.3)


def test_plateau_thd_worst_first(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path, third_dbc=-30.0, second_after_dbc=-45.0)
    results, _, _, _ = post_loop.loop_figures(path, VDD)
    assert post_loop.worst_thd(results) == pytest.approx(-30.0, abs=0.3)


def test_plateau_thd_none_fails():
    assert math.isnan(post_loop.worst_thd([]))
    assert measure.print_figure("thd_worst_dbc", post_loop.worst_thd([]), "max") > 0


def test_loop_prints_thd(tmp_path, capsys):
    write_run(tmp_path / "loop.dat", second_after_dbc=-35.0)
    post_loop.main(tmp_path, VDD)
    printed = figures_printed(capsys.readouterr().out)
    assert printed["plateau0_thd_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert printed["thd_worst_dbc"] == pytest.approx(-35.0, abs=0.3)


def test_steps_and_peak_after_ready(tmp_path):
    path = tmp_path / "loop.dat"
    write_run(path)
    lines = path.read_text().splitlines()
    names = ["time"] + post_loop.NAMES
    rows = [line.split() for line in lines[1:]]
    w = 2 * math.pi * post_loop.IF_HZ
    for row in rows:
        t = float(row[0])
        # Two steps down after ready at 60 us, the output 1.1 V until the first
        if 60e-6 <= t < 80e-6:
            row[names.index("out")] = f"{1.1 * math.sin(w * t):.9e}"
            row[names.index("v(gain_code0)")] = f"{VDD:.9e}"
            row[names.index("v(gain_code1)")] = f"{VDD:.9e}"
        elif 80e-6 <= t < 90e-6:
            row[names.index("v(gain_code1)")] = f"{VDD:.9e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = strong(path)
    assert figures["from_ready_max_v"] == pytest.approx(1.1, rel=0.02)
    assert figures["steps_after_ready"] == 2


def test_never_ready_fails_the_after_ready_figures(tmp_path, capsys):
    path = tmp_path / "loop.dat"
    write_run(path, ready_s=1.0)
    post_loop.main(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["strong_from_ready_max_mv"]) > 1e6
    assert float(lines["strong_steps_after_ready"]) > 1e6
