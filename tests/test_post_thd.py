import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import post_thd  # noqa: E402

VDD = 1.8
NODES = [f"v(xdut.xstage{stage}.{node})" for stage in post_thd.STAGES for node in ("dbp", "dbn", "fvb")]
NODES += ["v(xdut.xstage1.sfv)"]


def write_op(folder, currents=None, gm_over_id=10.0):
    """Replica currents of 1 uA (or as given) at one gm/ID, so V* is 2 / gm_over_id."""
    currents = currents or {}
    names = post_thd.REPLICAS
    values = []
    for name in names:
        device = name.rsplit("_", 1)[0]
        current = currents.get(device, 1e-6)
        values.append(current if name.endswith("_id") else current * gm_over_id)
    (folder / "thd_op.dat").write_text(
        " ".join(["v(sp)"] + names) + "\n" + " ".join(f"{value:.9e}" for value in [0.9] + values) + "\n")


def write_bias(folder, dips=None):
    """Cancellation drains at 1.2 V and fvb at 0.4 V (sfv 0.1 V) with a 500 kHz ripple.

    dips maps a node to the peak of its ripple in volts, positive upwards.
    """
    dips = dips or {}
    t = np.linspace(0, 24e-6, 4801)
    wave = np.sin(2 * math.pi * post_thd.IF_HZ * t)
    levels = {"dbp": 1.2, "dbn": 1.2, "fvb": 0.4, "sfv": 0.1}
    columns = {}
    for name in NODES:
        node = name[:-1].rsplit(".", 1)[1]
        columns[name] = levels[node] + dips.get(name, 0.0) * wave
    rows = [" ".join(["time"] + NODES)]
    rows += [" ".join(f"{value:.9e}" for value in [t[i]] + [columns[name][i] for name in NODES])
             for i in range(t.size)]
    (folder / "thd_bias.dat").write_text("\n".join(rows) + "\n")


def test_known_margins(tmp_path):
    write_op(tmp_path, gm_over_id=10.0)
    write_bias(tmp_path, {"v(xdut.xstage2.dbn)": 0.1})
    result = post_thd.saturation(tmp_path, VDD)
    assert result[1]["cancel_vsd"] == pytest.approx(0.6, abs=1e-3)
    assert result[2]["cancel_vsd"] == pytest.approx(0.5, abs=1e-3)
    assert result[1]["cancel_vstar"] == pytest.approx(0.2, rel=1e-6)
    assert result[1]["fvb"] == pytest.approx(0.4, abs=1e-3)
    # the stage-1 sink sits on sfv, those of stages 2 and 3 on ground
    assert result[1]["sink_vds"] == pytest.approx(0.3, abs=1e-3)
    assert result[3]["sink_vds"] == pytest.approx(0.4, abs=1e-3)


def test_vstar_follows_gm_over_id(tmp_path):
    write_op(tmp_path, gm_over_id=20.0)
    write_bias(tmp_path)
    result = post_thd.saturation(tmp_path, VDD)
    assert result[2]["sink_vstar"] == pytest.approx(0.1, rel=1e-6)


def test_worst_side_in_both_orders(tmp_path):
    write_op(tmp_path)
    write_bias(tmp_path, {"v(xdut.xstage3.dbp)": 0.3, "v(xdut.xstage3.dbn)": 0.1})
    assert post_thd.saturation(tmp_path, VDD)[3]["cancel_vsd"] == pytest.approx(0.3, abs=1e-3)
    write_bias(tmp_path, {"v(xdut.xstage3.dbp)": 0.1, "v(xdut.xstage3.dbn)": 0.3})
    assert post_thd.saturation(tmp_path, VDD)[3]["cancel_vsd"] == pytest.approx(0.3, abs=1e-3)


def test_margin_takes_the_worst_device_in_both_orders(tmp_path):
    write_op(tmp_path, gm_over_id=10.0)
    # sink of stage 2 at 0.25 V against V* 0.2 V, cancellation of stage 3 at 0.3 V
    write_bias(tmp_path, {"v(xdut.xstage2.fvb)": -0.15, "v(xdut.xstage3.dbp)": 0.3})
    assert post_thd.saturation_margin(post_thd.saturation(tmp_path, VDD)) == pytest.approx(0.05, abs=1e-3)
    write_bias(tmp_path, {"v(xdut.xstage2.fvb)": -0.05, "v(xdut.xstage3.dbp)": 0.5})
    assert post_thd.saturation_margin(post_thd.saturation(tmp_path, VDD)) == pytest.approx(-0.1, abs=1e-3)


def test_replica_without_current_fails(tmp_path):
    write_op(tmp_path, currents={"fv2": 0.0})
    write_bias(tmp_path)
    with pytest.raises(ValueError):
        post_thd.saturation(tmp_path, VDD)


def test_missing_bias_run_fails(tmp_path):
    write_op(tmp_path)
    with pytest.raises(OSError):
        post_thd.saturation(tmp_path, VDD)


def test_garbled_bias_run_fails(tmp_path):
    write_op(tmp_path)
    write_bias(tmp_path)
    lines = (tmp_path / "thd_bias.dat").read_text().splitlines()
    lines[300] = "1.2e-6 not numbers"
    (tmp_path / "thd_bias.dat").write_text("\n".join(lines))
    with pytest.raises(ValueError):
        post_thd.saturation(tmp_path, VDD)
