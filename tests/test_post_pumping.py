import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_pumping  # noqa: E402

NAMES = ["v(outp)", "v(outn)"] + [f"v(xdut.{gate})" for gate in post_pumping.GATES]


def write_run(path, steps):
    """Gates at 0.5 V with a 0.2 V IF ripple, each stepping by steps[name] volts at 40 us."""
    t = np.linspace(0, 60e-6, 12001)
    ripple = 0.2 * np.sin(2 * math.pi * post_pumping.IF_HZ * t)
    columns = {name: 0.5 + ripple + np.where(t > 40e-6, steps.get(name, 0.0), 0.0) for name in NAMES}
    rows = [" ".join(["time"] + NAMES)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in NAMES])
             for i in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def worst_mv(tmp_path, capsys, steps):
    write_run(tmp_path / "pumping.dat", steps)
    post_pumping.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["gate_shift_mv"])


def test_known_shift_either_sign(tmp_path, capsys):
    assert worst_mv(tmp_path, capsys, {"v(xdut.fvp)": 0.030, "v(xdut.fvn)": -0.010}) == pytest.approx(30, abs=0.5)
    assert worst_mv(tmp_path, capsys, {"v(xdut.fvp)": 0.010, "v(xdut.fvn)": -0.030}) == pytest.approx(30, abs=0.5)


def test_output_shift_is_not_a_gate(tmp_path, capsys):
    assert worst_mv(tmp_path, capsys, {"v(outp)": 0.1, "v(xdut.fcp)": 0.004}) == pytest.approx(4, abs=0.5)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        post_pumping.main(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path / "pumping.dat", {})
    lines = (tmp_path / "pumping.dat").read_text().splitlines()
    lines[500] = "2.5e-6 not numbers"
    (tmp_path / "pumping.dat").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_pumping.main(tmp_path)
