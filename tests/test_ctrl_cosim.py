import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VDD = 1.8
OUTPUTS = ["bias_en", "mute", "fg_reset0", "fg_reset1", "fg_reset2", "s1_g0", "s1_g20",
           "s2_g0", "s2_g10", "s2_g20", "s3_g0", "s3_g10", "s3_g20", "discharge", "ready",
           "gain_code"]
STAGES = [["s1_g0", "s1_g20"], ["s2_g0", "s2_g10", "s2_g20"], ["s3_g0", "s3_g10", "s3_g20"]]

OFF = {"bias_en": 0, "mute": 1, "fg_reset0": 1, "fg_reset1": 1, "fg_reset2": 1, "s1_g0": 1,
       "s1_g20": 0, "s2_g0": 1, "s2_g10": 0, "s2_g20": 0, "s3_g0": 1, "s3_g10": 0,
       "s3_g20": 0, "discharge": 1, "ready": 0, "gain_code": 0}

# Rising clock edges sit at k + 0.5 us. en rises at 3.2 us and falls at 140.2 us.
EVENTS = [
    # wake-up
    (5.5, "bias_en", 1),
    (15.5, "fg_reset0", 0),
    (16.5, "fg_reset1", 0),
    (17.5, "fg_reset2", 0),
    (18.5, "mute", 0),
    (19.5, "s1_g20", 1), (19.5, "s2_g20", 1), (19.5, "s3_g20", 1),
    (20.5, "s1_g0", 0), (20.5, "s2_g0", 0), (20.5, "s3_g0", 0), (20.5, "gain_code", 6),
    (24.5, "discharge", 0),
    # above_high from 20.2 to 37.2 us
    (27.5, "s2_g10", 1),
    (28.5, "s2_g20", 0), (28.5, "gain_code", 5), (28.5, "discharge", 1),
    (32.5, "discharge", 0),
    (35.5, "s2_g20", 1),
    (36.5, "s2_g10", 0), (36.5, "s1_g0", 1),
    (37.5, "s1_g20", 0), (37.5, "gain_code", 4), (37.5, "discharge", 1),
    (41.5, "discharge", 0),
    (47.5, "ready", 1),
    # below_low from 60.2 to 85.2 us
    (77.5, "s1_g20", 1),
    (78.5, "s1_g0", 0), (78.5, "s2_g10", 1),
    (79.5, "s2_g20", 0), (79.5, "gain_code", 5), (79.5, "discharge", 1),
    (83.5, "discharge", 0),
    # below_low from 95.2 us, then ignored at code 6
    (112.5, "s2_g20", 1),
    (113.5, "s2_g10", 0), (113.5, "gain_code", 6), (113.5, "discharge", 1),
    (114.5, "discharge", 0),
    # en falls
    (140.2, "bias_en", 0), (140.2, "mute", 1), (140.2, "fg_reset0", 1), (140.2, "fg_reset1", 1),
    (140.2, "fg_reset2", 1), (140.2, "s1_g0", 1), (140.2, "s1_g20", 0), (140.2, "s2_g0", 1),
    (140.2, "s2_g20", 0), (140.2, "s3_g0", 1), (140.2, "s3_g20", 0), (140.2, "discharge", 1),
    (140.2, "ready", 0), (140.2, "gain_code", 0),
]

# Bridges and the co-simulation delay put each output a few ns after its edge.
LATENCY = (0.0, 10e-9)


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if header[0] != "time" or data.shape[1] != len(header) or data.shape[0] < 100:
        raise ValueError(f"{path} is not a complete wrdata table")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def levels(table):
    result = {name: (table[name] > VDD / 2).astype(int) for name in table if name != "time"}
    result["gain_code"] = 4 * result["gain_code2"] + 2 * result["gain_code1"] + result["gain_code0"]
    return result


def transitions(time, values, start=0.1e-6, merge=5e-9):
    keep = time >= start
    time, values = time[keep], values[keep]
    changes = []
    for index in np.nonzero(np.diff(values))[0] + 1:
        if changes and time[index] - changes[-1][0] < merge:
            changes[-1] = (changes[-1][0], int(values[index]))
        else:
            changes.append((time[index], int(values[index])))
    return int(values[0]), changes


def check_trace(table):
    time = table["time"]
    digital = levels(table)
    problems = []

    for name in OUTPUTS:
        initial, observed = transitions(time, digital[name])
        expected = [(moment * 1e-6, level) for moment, signal, level in EVENTS if signal == name]
        if initial != OFF[name]:
            problems.append(f"{name} starts at {initial}, expected {OFF[name]}")
        if [level for _, level in observed] != [level for _, level in expected]:
            problems.append(f"{name} went {[(round(t * 1e6, 3), v) for t, v in observed]}, "
                            f"expected {[(round(t * 1e6, 3), v) for t, v in expected]}")
            continue
        for (seen, level), (wanted, _) in zip(observed, expected):
            if not wanted + LATENCY[0] <= seen <= wanted + LATENCY[1]:
                problems.append(f"{name} went to {level} at {seen * 1e6:.4f} us, "
                                f"expected {wanted * 1e6:.4f} us")

    enabled = table["en"] > VDD / 2
    for stage in STAGES:
        highest = np.max([table[name] for name in stage], axis=0)
        open_times = time[enabled & (highest < 0.9 * VDD)]
        if open_times.size:
            problems.append(f"stage with {stage} open at {open_times[0] * 1e6:.4f} us")

    for name in OUTPUTS[:-1] + ["gain_code2", "gain_code1", "gain_code0"]:
        middle = (table[name] > 0.1 * VDD) & (table[name] < 0.9 * VDD)
        edges = np.diff(middle.astype(int))
        starts = np.nonzero(edges == 1)[0] + 1
        ends = np.nonzero(edges == -1)[0] + 1
        for begin, end in zip(starts, ends):
            if time[end] - time[begin] > 3e-9:
                problems.append(f"{name} sat between the rails at {time[begin] * 1e6:.4f} us")
    return problems


def synthetic_table():
    time = np.arange(0.0, 150e-6, 1e-9)
    table = {"time": time, "en": np.where((time > 3.2e-6) & (time < 140.2e-6), VDD, 0.0)}
    for name in OUTPUTS[:-1]:
        level = np.full(time.shape, float(OFF[name]))
        for moment, signal, value in EVENTS:
            if signal == name:
                level[time >= moment * 1e-6 + 3e-9] = value
        table[name] = level * VDD
    code = np.zeros(time.shape)
    for moment, signal, value in EVENTS:
        if signal == "gain_code":
            code[time >= moment * 1e-6 + 3e-9] = value
    for bit in range(3):
        table[f"gain_code{bit}"] = ((code.astype(int) >> bit) & 1) * VDD
    return table


def test_check_trace_passes_expected_sequence():
    assert check_trace(synthetic_table()) == []


def test_check_trace_catches_swapped_reset_order():
    table = synthetic_table()
    table["fg_reset0"], table["fg_reset1"] = table["fg_reset1"], table["fg_reset0"]
    assert any("fg_reset0" in problem for problem in check_trace(table))


def test_check_trace_catches_break_before_make():
    table = synthetic_table()
    time = table["time"]
    window = (time > 28.5e-6) & (time < 29.6e-6)
    table["s2_g10"][window] = 0.0
    assert any("open" in problem for problem in check_trace(table))


def test_check_trace_catches_short_hold():
    table = synthetic_table()
    time = table["time"]
    table["discharge"][(time > 40.5e-6) & (time < 41.6e-6)] = 0.0
    assert any("discharge" in problem for problem in check_trace(table))


def test_read_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "cosim_smoke.txt"
    path.write_text("time v(en)\n0.0 0.0 1.8\n")
    with pytest.raises(ValueError):
        read_table(path)


@pytest.fixture(scope="module")
def controller_image():
    subprocess.run(["make", "-s", "all"], cwd=ROOT, check=True)
    return ROOT / "build" / "sulag_ctrl.vvp"


def test_cosim_smoke(controller_image, tmp_path):
    deck = tmp_path / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr

    assert result.returncode == 0, log
    complaints = [line for line in log.splitlines()
                  if re.search(r"warning|error|unable|cannot|mismatch", line, re.IGNORECASE)]
    assert not complaints, "\n".join(complaints)

    problems = check_trace(read_table(tmp_path / "cosim_smoke.txt"))
    assert not problems, "\n".join(problems)
