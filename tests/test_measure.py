import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 500e3
OMEGA = 2 * math.pi * F0


def jittered_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t < stop].tolist() + [stop]


def loop_record(plateaus, length=100e-6, step=10e-9):
    """Output, ready and code for plateaus given as (amplitude, code, code change time, ready low span)."""
    t = np.arange(0, length * len(plateaus) + step / 2, step)
    out = np.zeros_like(t)
    ready = np.full_like(t, 1.8)
    code = np.zeros(t.shape, dtype=int)
    for index, (amplitude, level, change, low_span) in enumerate(plateaus):
        start = index * length
        span = (t >= start) & ((t < start + length) | (index == len(plateaus) - 1))
        out[span] = amplitude * np.sin(OMEGA * t[span])
        code[span] = level
        if change is not None:
            code[span & (t >= start + change)] = level + 1
        if low_span is not None:
            ready[span & (t >= start + low_span[0]) & (t < start + low_span[1])] = 0.0
    steps = [index * length for index in range(len(plateaus))]
    return t, out, ready, code, steps


# WRDATA

def test_read_ngspice_sine():
    t, vectors = measure.read_wrdata(CASES / "measure_sine.txt", ["v(outp)", "V(OUTN)"])
    assert t[0] == 0 and t[-1] == pytest.approx(4e-6)
    difference = vectors["v(outp)"] - vectors["V(OUTN)"]
    amplitude, phase, dc = measure.fundamental(t, difference, F0, 0, 4e-6)
    assert amplitude == pytest.approx(0.2, rel=0.01)
    assert phase == pytest.approx(30, abs=1)
    assert dc == pytest.approx(0, abs=1e-3)
    common = (vectors["v(outp)"] + vectors["V(OUTN)"]) / 2
    assert measure.fundamental(t, common, F0, 0, 4e-6)[2] == pytest.approx(0.9, abs=1e-3)


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["v(outp)"])


def test_read_missing_column():
    with pytest.raises(KeyError):
        measure.read_wrdata(CASES / "measure_sine.txt", ["v(out)"])


@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_truncated.txt",
                                  "measure_nan.txt", "measure_backwards.txt"])
def test_read_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, ["v(outp)", "v(outn)"])


def test_code_from_bits():
    high, low = 1.8, 0.0
    bits = [[low, high], [high, low], [high, high]]
    assert measure.code_from_bits(bits, 0.9).tolist() == [3, 5]


# FUNDAMENTAL AND THD

def test_fundamental_known_sine():
    t = np.array(jittered_time(50e-6, 5e-9))
    v = 0.3 + 0.25 * np.sin(OMEGA * t - math.radians(60))
    amplitude, phase, dc = measure.fundamental(t, v, F0, 10e-6, 47e-6)
    assert amplitude == pytest.approx(0.25, rel=0.005)
    assert phase == pytest.approx(-60, abs=0.5)
    assert dc == pytest.approx(0.3, abs=1e-3)

    assert measure.fundamental(t, 0.3 - (v - 0.3), F0, 10e-6, 47e-6)[1] == pytest.approx(120, abs=0.5)


def test_fundamental_whole_periods_only():
    t = np.linspace(0, 5e-6, 5001)
    amplitude, _, dc = measure.fundamental(t, np.sin(OMEGA * t), F0, 0, 5e-6)
    assert amplitude == pytest.approx(1, rel=1e-3)
    assert dc == pytest.approx(0, abs=1e-4)


def test_fundamental_too_short():
    t = np.linspace(0, 10e-6, 1001)
    v = np.sin(OMEGA * t)
    with pytest.raises(ValueError):
        measure.fundamental(t, v, F0, 0, 3.9e-6)
    with pytest.raises(ValueError):
        measure.fundamental(t, v, F0, 5e-6, 12e-6)


def test_thd_third_harmonic():
    t = np.linspace(0, 20e-6, 40001)
    third = 0.8 * 10 ** (-50 / 20)
    v = 0.1 + 0.8 * np.sin(OMEGA * t) + third * np.sin(3 * OMEGA * t + 0.7)
    level, amplitudes = measure.thd(t, v, F0, 4e-6, 20e-6)
    assert level == pytest.approx(-50, abs=0.1)
    assert amplitudes[1] == pytest.approx(0.8, rel=1e-3)
    assert amplitudes[3] == pytest.approx(third, rel=0.01)
    assert amplitudes[2] < 1e-6
    assert sorted(amplitudes) == list(range(1, 10))


def test_thd_adds_harmonics():
    t = np.linspace(0, 20e-6, 40001)
    v = (np.sin(OMEGA * t) + 10 ** (-46 / 20) * np.sin(2 * OMEGA * t)
         + 10 ** (-50 / 20) * np.sin(3 * OMEGA * t))
    level, _ = measure.thd(t, v, F0, 0, 20e-6)
    assert level == pytest.approx(10 * math.log10(10 ** -4.6 + 10 ** -5), abs=0.1)


# ENVELOPE AND ATTACK

def step_record(step_time):
    t = np.linspace(0, 60e-6, 60001)
    v = np.where(t < step_time, 0.1, 0.4) * np.sin(OMEGA * t)
    return t, v


def test_envelope_step():
    ends, amplitude = measure.envelope(*step_record(20e-6), F0)
    assert len(ends) == 30
    assert ends[0] == pytest.approx(2e-6) and ends[-1] == pytest.approx(60e-6)
    assert amplitude[ends <= 20e-6] == pytest.approx(0.1, rel=0.01)
    assert amplitude[ends > 20.5e-6] == pytest.approx(0.4, rel=0.01)


def test_time_to_window_aligned_step():
    ends, amplitude = measure.envelope(*step_record(20e-6), F0)
    assert measure.time_to_window(ends, amplitude, 20e-6, 60e-6, 0.3, 0.5) == pytest.approx(2e-6, abs=1e-9)


def test_time_to_window_mid_period_step():
    ends, amplitude = measure.envelope(*step_record(21e-6), F0)
    assert amplitude[ends == pytest.approx(22e-6)] == pytest.approx(0.25, rel=0.02)
    assert measure.time_to_window(ends, amplitude, 21e-6, 60e-6, 0.3, 0.5) == pytest.approx(3e-6, abs=1e-9)


def test_time_to_window_last_entry():
    times = np.arange(1, 9) * 1e-6
    values = np.array([0.1, 0.1, 0.4, 0.6, 0.4, 0.4, 0.4, 0.4])
    assert measure.time_to_window(times, values, 0.5e-6, 8e-6, 0.3, 0.5) == pytest.approx(4.5e-6)
    assert measure.time_to_window(times, values, 0.5e-6, 4e-6, 0.3, 0.5) == math.inf
    assert measure.time_to_window(times, values, 9e-6, 20e-6, 0.3, 0.5) == math.inf


# PLATEAUS

SETTLED = (0.5, 3, None, None)
CODE_MOVES = (0.6, 4, 90e-6, None)
READY_DIPS = (0.7, 2, None, (70e-6, 75e-6))


@pytest.mark.parametrize("order", [(SETTLED, CODE_MOVES), (CODE_MOVES, SETTLED)])
def test_plateaus_unsettled_in_either_order(order):
    t, out, ready, code, steps = loop_record(order)
    results = measure.plateaus(t, out, ready, code, steps, F0, window=(0.15, 1.0), threshold=0.9)
    assert len(results) == 2
    by_amplitude = {round(result["amplitude"], 2): result for result in results}
    settled, moved = by_amplitude[0.5], by_amplitude[0.6]
    assert settled["settled"] and settled["inside"] and settled["code"] == 3
    assert not moved["settled"] and not moved["inside"] and moved["code"] == 5
    assert settled["dc"] == pytest.approx(0, abs=1e-3)
    assert results[-1]["end"] == pytest.approx(200e-6)
    lowest, highest = measure.plateau_extremes(results)
    assert math.isnan(lowest) and math.isnan(highest)


@pytest.mark.parametrize("order", [(SETTLED, READY_DIPS), (READY_DIPS, SETTLED)])
def test_plateaus_ready_low(order):
    t, out, ready, code, steps = loop_record(order)
    results = measure.plateaus(t, out, ready, code, steps, F0, window=(0.15, 1.0), threshold=0.9)
    assert [result["settled"] for result in results] == [amplitude == 0.5 for amplitude, *_ in order]


@pytest.mark.parametrize("amplitudes", [(0.3, 0.7), (0.7, 0.3)])
def test_plateau_extremes_both_orders(amplitudes):
    t, out, ready, code, steps = loop_record([(amplitude, 1, None, None) for amplitude in amplitudes])
    results = measure.plateaus(t, out, ready, code, steps, F0, window=(0.15, 1.0), threshold=0.9)
    lowest, highest = measure.plateau_extremes(results)
    assert lowest == pytest.approx(0.3, rel=0.01)
    assert highest == pytest.approx(0.7, rel=0.01)


def test_short_plateau_is_unsettled():
    t, out, ready, code, steps = loop_record([SETTLED, SETTLED])
    results = measure.plateaus(t, out, ready, code, [0, 170e-6], F0, window=(0.15, 1.0), threshold=0.9)
    assert [result["settled"] for result in results] == [True, False]
    assert results[1]["amplitude"] == pytest.approx(0.5, rel=0.01)


# FIGURES

def test_print_figure(capsys):
    measure.print_figure("settled_low", 0.1234567, "min")
    measure.print_figure("attack", math.inf, "max")
    measure.print_figure("settled_high", math.nan, "max")
    measure.print_figure("settled_low", None, "min")
    assert capsys.readouterr().out.splitlines() == [
        "settled_low = 0.123457",
        "attack = 1e+09",
        "settled_high = 1e+09",
        "settled_low = -1e+09",
    ]
    with pytest.raises(ValueError):
        measure.print_figure("attack", 1.0, "worst")


def ready_record(peak_before=1.2, peak_after=0.4, change=40e-6, ready_at=30e-6, step=10e-9):
    """One en span from 0 to 100 us: the output falls from peak_before to peak_after at change,
    when the code steps from 5 to 4, and ready rises at ready_at."""
    t = np.arange(0, 100e-6 + step / 2, step)
    out = np.where(t < change, peak_before, peak_after) * np.sin(OMEGA * t)
    code = np.where(t < change, 5, 4)
    ready = np.where(t >= ready_at, 1.8, 0.0)
    return t, out, ready, code


def test_after_ready_known_signal():
    t, out, ready, code = ready_record()
    ready_s, low, high, steps = measure.after_ready(t, out, ready, code, 0.0, 100e-6, F0,
                                                    threshold=0.9)
    assert ready_s == pytest.approx(30e-6, abs=20e-9)
    assert low == pytest.approx(0.4, rel=0.01)
    assert high == pytest.approx(1.2, rel=0.01)
    assert steps == 1


def test_after_ready_ignores_what_comes_before_ready():
    t, out, ready, code = ready_record(ready_at=50e-6)
    ready_s, low, high, steps = measure.after_ready(t, out, ready, code, 0.0, 100e-6, F0,
                                                    threshold=0.9)
    assert ready_s == pytest.approx(50e-6, abs=20e-9)
    assert high == pytest.approx(0.4, rel=0.01)
    assert steps == 0


@pytest.mark.parametrize("peaks", [(0.3, 0.9), (0.9, 0.3)])
def test_after_ready_lowest_and_highest_in_either_order(peaks):
    t, out, ready, code = ready_record(*peaks)
    _, low, high, _ = measure.after_ready(t, out, ready, code, 0.0, 100e-6, F0, threshold=0.9)
    assert low == pytest.approx(0.3, rel=0.01)
    assert high == pytest.approx(0.9, rel=0.01)


def test_after_ready_never_ready():
    t, out, ready, code = ready_record(ready_at=1.0)
    figures = measure.after_ready(t, out, ready, code, 0.0, 100e-6, F0, threshold=0.9)
    assert all(math.isnan(value) for value in figures[:3])


def test_after_ready_unequal_lengths_fail():
    t, out, ready, code = ready_record()
    with pytest.raises(ValueError):
        measure.after_ready(t, out[:-1], ready, code, 0.0, 100e-6, F0, threshold=0.9)
