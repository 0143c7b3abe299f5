import math

import numpy as np

POINTS_PER_PERIOD = 128
FAIL_HIGH = 1e9
FAIL_LOW = -1e9


# WRDATA FILES

def _rows(path, lines, header):
    """Numeric rows under a wrdata header, each with the header's field count."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable line {line!r}") from None
    return rows


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column (time or sweep) and a dict of the named vectors.
    Names match case-insensitively, as ngspice lowercases vector names.
    """
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames in the deck)")

    rows = _rows(path, lines, header)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    vectors = {}
    for name in names:
        matches = [index for index, column in enumerate(header) if column.lower() == name.lower()]
        if not matches:
            raise KeyError(f"{path}: no column {name} (columns: {' '.join(header)})")
        vectors[name] = data[:, matches[0]]

    scale = data[:, 0]
    for name, values in [(header[0], scale)] + list(vectors.items()):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: NaN or inf in {name}")
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: {header[0]} is not monotonic")
    return scale, vectors


def read_wrdata_complex(path):
    """Read a wrdata file of complex vectors from an .ac run.

    wrdata writes each complex vector as a real and an imaginary column under
    the same name. Returns the frequency column and an array with one complex
    column per vector, in the order written.
    """
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0].split()
    pairs = header[1:]
    if header[0].lower() != "frequency" or not pairs or len(pairs) % 2:
        raise ValueError(f"{path}: not a wrdata file of complex vectors")
    if any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
        raise ValueError(f"{path}: columns do not come in real and imaginary pairs")
    rows = _rows(path, lines, header)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, data[:, 1::2] + 1j * data[:, 2::2]


def code_from_bits(bits, threshold):
    """Integer code from logic waveforms given most significant bit first."""
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > threshold)
    return code


# SPECTRAL MEASUREMENTS

def _whole_periods(t, v, f0, t_start, t_stop, points):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be equal-length vectors of two or more points")
    period = 1.0 / f0
    tolerance = 1e-9 * period
    if t_start < t[0] - tolerance or t_stop > t[-1] + tolerance:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")

    count = math.floor((t_stop - t_start) / period + 1e-6)
    if count < 2:
        raise ValueError(f"only {count} whole period(s) of {f0:g} Hz between {t_start:g} and {t_stop:g} s")

    # The window is aligned to its end, where the signal has settled longest.
    grid = t_stop - count * period + np.arange(count * points) * (period / points)
    return grid, np.interp(grid, t, v)


def _component(grid, samples, frequency):
    return 2.0 / len(samples) * np.sum(samples * np.exp(-2j * math.pi * frequency * grid))


def fundamental(t, v, f0, t_start, t_stop, points=POINTS_PER_PERIOD):
    """Peak amplitude, phase in degrees and DC of the f0 component.

    The phase is that of A sin(2 pi f0 t + phase) against absolute time, so a
    SIN source with no delay gives zero.
    """
    grid, samples = _whole_periods(t, v, f0, t_start, t_stop, max(points, 64))
    component = _component(grid, samples, f0)
    phase = math.degrees(np.angle(component)) + 90.0
    phase = (phase + 180.0) % 360.0 - 180.0
    return float(abs(component)), phase, float(np.mean(samples))


def thd(t, v, f0, t_start, t_stop, harmonics=9, points=POINTS_PER_PERIOD):
    """THD in dBc from harmonics 2 to N, and the peak amplitude of each harmonic 1 to N."""
    if harmonics < 2:
        raise ValueError("at least the second harmonic is needed")
    grid, samples = _whole_periods(t, v, f0, t_start, t_stop, max(points, 64, 4 * harmonics))
    amplitudes = {order: float(abs(_component(grid, samples, order * f0)))
                  for order in range(1, harmonics + 1)}
    if amplitudes[1] <= 0:
        raise ValueError("no fundamental")
    distortion = math.sqrt(sum(amplitudes[order] ** 2 for order in range(2, harmonics + 1)))
    if distortion == 0:
        return -math.inf, amplitudes
    return 20 * math.log10(distortion / amplitudes[1]), amplitudes


def envelope(t, v, f0, points=POINTS_PER_PERIOD):
    """Fundamental amplitude in consecutive one-period windows from the first sample.

    Returns the end time of each window and its amplitude.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be equal-length vectors of two or more points")
    period = 1.0 / f0
    count = math.floor((t[-1] - t[0]) / period + 1e-6)
    if count < 1:
        raise ValueError(f"less than one period of {f0:g} Hz in the data")

    points = max(points, 64)
    grid = t[0] + np.arange(count * points) * (period / points)
    samples = np.interp(grid, t, v).reshape(count, points)
    kernel = np.exp(-2j * math.pi * np.arange(points) / points)
    amplitude = 2.0 / points * np.abs(samples @ kernel)
    ends = t[0] + period * np.arange(1, count + 1)
    return ends, amplitude


# LOOP MEASUREMENTS

def plateaus(t, diff_out, ready, code, step_times, f0, settle=40e-6, *, window, threshold):
    """Judge each input plateau between successive step times.

    The last plateau ends at the end of the data. A plateau is settled when
    ready stays above threshold (volts) and code holds still over its last
    settle seconds. Amplitude and DC are taken over the whole periods in that
    span, or in the plateau itself when it is shorter. window is the (low,
    high) amplitude range that sets each plateau's inside flag.
    """
    t = np.asarray(t, dtype=float)
    ready = np.asarray(ready, dtype=float)
    code = np.asarray(code)
    if not (t.shape == np.shape(diff_out) == ready.shape == code.shape):
        raise ValueError("time, output, ready and code must have the same length")
    starts = [float(step) for step in step_times]
    if not starts:
        raise ValueError("no step times")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("step times must increase")
    ends = starts[1:] + [float(t[-1])]

    low, high = window
    results = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        if end <= start:
            raise ValueError(f"plateau from {start:g} s has no data")
        span_start = max(start, end - settle)

        # A sample at the next step time belongs to the next plateau
        before_end = t <= end if index == len(starts) - 1 else t < end
        held = (t >= end - settle) & before_end
        settled = bool(
            end - start >= settle * (1 - 1e-9)
            and np.any(held)
            and np.all(ready[held] > threshold)
            and np.all(code[held] == code[held][-1])
        )
        amplitude, _, dc = fundamental(t, diff_out, f0, span_start, end)
        results.append({
            "start": start,
            "end": end,
            "settled": settled,
            "code": int(code[before_end][-1]),
            "amplitude": amplitude,
            "dc": dc,
            "inside": settled and low <= amplitude <= high,
        })
    return results


def plateau_extremes(results):
    """Lowest and highest settled amplitude, both NaN if any plateau is unsettled."""
    if not results or not all(result["settled"] for result in results):
        return math.nan, math.nan
    amplitudes = [result["amplitude"] for result in results]
    return min(amplitudes), max(amplitudes)


def time_to_window(t_env, env, t_step, t_end, low, high):
    """Time from t_step until the envelope enters [low, high] and stays there up to t_end."""
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    span = (t_env > t_step) & (t_env <= t_end)
    times = t_env[span]
    inside = (env[span] >= low) & (env[span] <= high)
    if times.size == 0 or not inside[-1]:
        return math.inf
    outside = np.flatnonzero(~inside)
    entry = times[0] if outside.size == 0 else times[outside[-1] + 1]
    return float(entry - t_step)


def after_ready(t, out, ready, code, rise, fall, f0, *, threshold):
    """What the output does from ready on, within one en span from rise to fall.

    Returns the time from rise to ready, the lowest and highest one-period
    amplitude from ready to fall, and the number of code changes after
    ready. Where ready never rises, or rises less than two periods before
    fall, the time and amplitudes are NaN and the count is 0.
    """
    t = np.asarray(t, dtype=float)
    ready = np.asarray(ready, dtype=float)
    code = np.asarray(code)
    if not (t.shape == np.shape(out) == ready.shape == code.shape):
        raise ValueError("time, output, ready and code must have the same length")
    span = (t >= rise) & (t < fall)
    ready_times = t[span][ready[span] > threshold]
    if not ready_times.size or fall - ready_times[0] < 2 / f0:
        return math.nan, math.nan, math.nan, 0
    ready_at = float(ready_times[0])
    after = (t >= ready_at) & (t <= fall)
    _, amplitude = envelope(t[after], np.asarray(out)[after], f0)
    steps = int(np.count_nonzero(np.diff(code[after & span]) != 0))
    return ready_at - rise, float(amplitude.min()), float(amplitude.max()), steps


# FIGURES

def print_figure(name, value, kind):
    """Print name = value, with a failing figure in place of a missing one.

    kind is "max" for a row with an upper limit and "min" for a lower limit.
    """
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind!r}")
    if value is None or not math.isfinite(value):
        value = FAIL_HIGH if kind == "max" else FAIL_LOW
    print(f"{name} = {value:.6g}")
    return value


def settle_time(t, v, t_start, t_end, tolerance, relative=False, target=None, average=0.0):
    """Time after t_start from which v stays within tolerance of its final value.

    The final value is target when given, else the mean over the last 10 %
    of [t_start, t_end]. With relative set, tolerance is a share of the final
    value. A nonzero average first takes the running mean of v over that many
    seconds, ending at each sample. Returns 0 when v never leaves the band,
    and inf when it ends outside it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if average > 0:
        grid = np.arange(t[0], t[-1], average / 100)
        samples = np.interp(grid, t, v)
        running = np.convolve(samples, np.ones(100) / 100)[:grid.size]
        running[:99] = np.cumsum(samples[:99]) / np.arange(1, 100)
        t, v = grid, running
    span = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(span) < 10:
        raise ValueError(f"fewer than 10 samples from {t_start:g} to {t_end:g} s")
    times = t[span]
    values = v[span]
    if target is None:
        final = float(np.mean(values[times >= t_end - 0.1 * (t_end - t_start)]))
    else:
        final = float(target)
    band = tolerance * abs(final) if relative else tolerance
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        return math.inf
    return float(times[outside[-1] + 1] - t_start)
