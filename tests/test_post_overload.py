import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_overload  # noqa: E402

VDD = 1.8


def write_run(folder, readings=None, trip=0.5, peak=1.0, tripped=(6, 5, 4, 3, 2)):
    """A 500 kHz output of the given peak, det - base of readings[code] with a
    2 MHz ripple of 10 mV, th_high - base of trip, and above_high asserted
    through the plateaus of the codes in tripped."""
    readings = readings or {6: 0.6, 5: 0.6, 4: 0.6, 3: 0.6, 2: 0.6}
    t = np.linspace(0, 92e-6, 9201)
    out = peak * np.sin(2 * math.pi * 500e3 * t)
    held = np.full(t.size, 0.1)
    high = np.zeros(t.size)
    start = 16e-6
    for code, end in post_overload.PLATEAUS:
        inside = (t >= start) & (t <= end)
        held[inside] = readings[code] + 0.01 * np.sin(2 * math.pi * 2e6 * t[inside])
        if code in tripped:
            high[inside] = VDD
        start = end
    rows = [" ".join(["time"] + post_overload.NAMES)] + [
        f"{a:.9e} {b:.9e} {c:.9e} {d:.9e} {e:.9e}"
        for a, b, c, d, e in zip(t, out, held, np.full(t.size, trip), high)
    ]
    (folder / "overload.dat").write_text("\n".join(rows) + "\n")


def figures(folder, capsys):
    post_overload.main(folder, VDD)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_margins(tmp_path, capsys):
    write_run(tmp_path, tripped=(6, 5))
    lines = figures(tmp_path, capsys)
    assert float(lines["chain_margin"]) == pytest.approx(1.2, abs=0.003)
    assert float(lines["lower_codes_margin"]) == pytest.approx(1.2, abs=0.003)
    assert float(lines["code6_out_mv"]) == pytest.approx(1000, rel=0.005)
    assert float(lines["code2_crest_mv"]) == pytest.approx(1000, rel=0.005)
    assert float(lines["code5_above_high_share"]) == pytest.approx(1, abs=0.01)
    assert float(lines["code4_above_high_share"]) == pytest.approx(0, abs=0.01)


def test_code_6_alone_sets_chain_margin(tmp_path, capsys):
    write_run(tmp_path, readings={6: 0.45, 5: 0.7, 4: 0.65, 3: 0.6, 2: 0.55})
    lines = figures(tmp_path, capsys)
    assert float(lines["chain_margin"]) == pytest.approx(0.9, abs=0.003)
    assert float(lines["lower_codes_margin"]) == pytest.approx(1.1, abs=0.003)


@pytest.mark.parametrize("low", [5, 2])
def test_lowest_lower_code_either_end(tmp_path, capsys, low):
    readings = {6: 0.7, 5: 0.65, 4: 0.6, 3: 0.55, 2: 0.7}
    readings[low] = 0.45
    write_run(tmp_path, readings=readings)
    lines = figures(tmp_path, capsys)
    assert float(lines["lower_codes_margin"]) == pytest.approx(0.9, abs=0.003)
    assert float(lines["chain_margin"]) == pytest.approx(1.4, abs=0.003)


def test_reading_under_base_is_negative(tmp_path, capsys):
    write_run(tmp_path, readings={6: -0.3, 5: 0.6, 4: -0.3, 3: 0.6, 2: 0.6})
    lines = figures(tmp_path, capsys)
    assert float(lines["chain_margin"]) == pytest.approx(-0.6, abs=0.006)
    assert float(lines["lower_codes_margin"]) == pytest.approx(-0.6, abs=0.006)


def test_no_ladder_fails_the_row(tmp_path, capsys):
    write_run(tmp_path, trip=0.0)
    lines = figures(tmp_path, capsys)
    assert float(lines["chain_margin"]) < -1e6
    assert float(lines["lower_codes_margin"]) < -1e6


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        post_overload.main(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "overload.dat").read_text().splitlines()
    lines[5000] = "5.0e-5 garbled"
    (tmp_path / "overload.dat").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_overload.main(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "overload.dat").read_text().splitlines()
    (tmp_path / "overload.dat").write_text("\n".join(lines[:8000]))
    with pytest.raises(ValueError):
        post_overload.main(tmp_path, VDD)
