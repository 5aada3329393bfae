from pathlib import Path

import pytest

from measure import MeasureError
from measure.cmloop import settled_level

CASES = Path(__file__).resolve().parent / "cases"


def test_settled_level_and_amplitude():
    level, amplitude = settled_level(CASES / "settled_level.txt")
    assert level == pytest.approx(0.3572556)
    assert amplitude == pytest.approx(0.08148508, rel=1e-6)


def test_level_still_moving_fails():
    with pytest.raises(MeasureError, match="moved"):
        settled_level(CASES / "settled_level_drifting.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="v1_trough"):
        settled_level(CASES / "settled_level_short.txt")
