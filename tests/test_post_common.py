import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_common  # noqa: E402

VDD = 1.8
SPANS = [(5e-6, 95e-6), (105e-6, 195e-6)]


def columns(peaks=(0.4, 0.4), ready_after=(25e-6, 25e-6), dip=None):
    """Two wake-ups with a 500 kHz output of the given peaks, code 6 throughout.

    dip is (span index, start, stop, peak) for a stretch of lower output.
    """
    t = np.linspace(0, 200e-6, 40001)
    envelope = np.zeros(t.size)
    en = np.zeros(t.size)
    ready = np.zeros(t.size)
    for (rise, fall), peak, after in zip(SPANS, peaks, ready_after):
        inside = (t >= rise) & (t < fall)
        envelope[inside] = peak
        en[inside] = VDD
        ready[inside & (t >= rise + after)] = VDD
    if dip is not None:
        index, start, stop, peak = dip
        rise = SPANS[index][0]
        envelope[(t >= rise + start) & (t < rise + stop)] = peak
    data = {"out": envelope * np.sin(2 * math.pi * post_common.IF_HZ * t),
            "offset": np.where(t < 100e-6, 0.0086, -0.0086), "v(en)": en, "v(ready)": ready}
    for bit in range(3):
        data[f"v(gain_code{bit})"] = np.full(t.size, VDD if (6 >> bit) & 1 else 0.0)
    return t, data


def write(path, t, data):
    rows = [" ".join(["time"] + post_common.NAMES)]
    rows += [" ".join(f"{v:.9e}" for v in [t[i]] + [data[n][i] for n in post_common.NAMES])
             for i in range(t.size)]
    (path / "common.dat").write_text("\n".join(rows) + "\n")


def test_known_span():
    t, data = columns(peaks=(0.4, 0.6))
    f = post_common.span_figures(t, data, *SPANS[0], VDD)
    assert f["settled"] == pytest.approx(0.4, rel=0.01)
    assert f["low"] == pytest.approx(0.4, rel=0.01)
    assert f["high"] == pytest.approx(0.4, rel=0.01)
    assert f["ready_s"] == pytest.approx(25e-6, abs=0.02e-6)
    assert f["code"] == 6
    assert f["offset"] == pytest.approx(0.0086, rel=0.01)


def test_dip_after_ready_is_the_low_figure():
    t, data = columns(dip=(0, 30e-6, 36e-6, 0.1))
    f = post_common.span_figures(t, data, *SPANS[0], VDD)
    assert f["low"] == pytest.approx(0.1, rel=0.05)
    assert f["settled"] == pytest.approx(0.4, rel=0.01)


def test_dip_before_ready_is_not_counted():
    t, data = columns(dip=(0, 5e-6, 15e-6, 0.05))
    assert post_common.span_figures(t, data, *SPANS[0], VDD)["low"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("peaks", [(0.2, 0.8), (0.8, 0.2)])
def test_worst_over_both_spans_in_either_order(tmp_path, capsys, peaks):
    t, data = columns(peaks=peaks)
    write(tmp_path, t, data)
    post_common.main(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["out_min_mv"]) == pytest.approx(200, rel=0.01)
    assert float(lines["out_max_mv"]) == pytest.approx(800, rel=0.01)
    assert float(lines["cmplus10_pin_offset_mv"]) == pytest.approx(8.6, rel=0.01)
    assert float(lines["cmminus10_pin_offset_mv"]) == pytest.approx(-8.6, rel=0.01)


def test_never_ready_fails_both_figures(tmp_path, capsys):
    t, data = columns(ready_after=(25e-6, 1.0))
    write(tmp_path, t, data)
    post_common.main(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["out_min_mv"]) < 0
    assert float(lines["out_max_mv"]) > 1e6


def test_unsettled_plateau_fails(tmp_path, capsys):
    t, data = columns()
    step = (t > 80e-6) & (t < 95e-6)
    data["v(gain_code0)"] = np.where(step, VDD, data["v(gain_code0)"])
    write(tmp_path, t, data)
    post_common.main(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["out_min_mv"]) < 0


def test_one_wake_up_fails(tmp_path):
    t, data = columns()
    data["v(en)"] = np.where(t < 100e-6, data["v(en)"], 0.0)
    write(tmp_path, t, data)
    with pytest.raises(ValueError):
        post_common.main(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        post_common.main(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "common.dat").write_text("time out\n0 1 2\n")
    with pytest.raises((KeyError, ValueError)):
        post_common.main(tmp_path, VDD)
