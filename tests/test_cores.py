import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cores


def test_every_core_at_full_speed():
    assert cores.usable(2.0, 2.1, 8) == 8


def test_shared_cores_within_the_bench_minutes():
    assert cores.usable(1.39, 1.92, 8) == 8
    assert cores.usable(1.0, 1.6, 8) == 5


def test_two_cores_reported_as_eight():
    assert cores.usable(2.0, 8.0, 8) == 2


def test_times_in_both_orders():
    assert cores.usable(8.0, 2.0, 4) == 4
    assert cores.usable(2.0, 8.0, 4) == 1


def test_one_core_at_least():
    assert cores.usable(1.0, 100.0, 8) == 1


@pytest.mark.parametrize("alone, together, reported", [
    (0.0, 1.0, 8), (1.0, -1.0, 8), (float("nan"), 1.0, 8), (1.0, 1.0, 0)])
def test_bad_input_fails(alone, together, reported):
    with pytest.raises(ValueError):
        cores.usable(alone, together, reported)
