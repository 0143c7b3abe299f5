import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_figures_of_a_run_log():
    values = datasheet_plots.figures(CASES / "trips.log")
    assert values == {"high_mv": pytest.approx(906.8992), "low_mv": pytest.approx(203.1852)}


def test_log_without_figures_fails():
    with pytest.raises(ValueError):
        datasheet_plots.figures(CASES / "empty.log")


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        datasheet_plots.figures(CASES / "garbled.log")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.samples(tmp_path, "thd", "tt")


def test_failing_figures_are_left_out():
    values = datasheet_plots.measured([-40.5, 1e9, -1e9, -20.0])
    assert values[0] == -40.5 and values[3] == -20.0
    assert math.isnan(values[1]) and math.isnan(values[2])
