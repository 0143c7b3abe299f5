import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_count_of_unknown_bits():
    assert logic.unknown_outputs((CASES / "unknown.log").read_text()) == 18


def test_bench_that_did_not_finish_fails():
    with pytest.raises(ValueError):
        logic.unknown_outputs((CASES / "unfinished.log").read_text())


def test_count_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        logic.unknown_outputs((CASES / "garbled.log").read_text())
