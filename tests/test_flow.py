import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_known_reports():
    values = flow.figures(CASES / "known")
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.25)


def test_missing_antenna_count_fails():
    with pytest.raises(KeyError):
        flow.figures(CASES / "missing")


def test_slack_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        flow.figures(CASES / "garbled")


def test_flow_that_left_no_reports_fails():
    with pytest.raises(OSError):
        flow.figures(CASES / "nothing")
