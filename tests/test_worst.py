"""Worst-case picks."""

import pytest

from measure import MeasureError, figures


@pytest.mark.parametrize("values", [{"2k": 61.5, "5k": 48.0}, {"5k": 48.0, "2k": 61.5}])
def test_min_picks_the_smaller(values):
    assert figures.worst(values, "min") == ("5k", 48.0)


@pytest.mark.parametrize("values", [{"2k": 3.1, "5k": 7.4}, {"5k": 7.4, "2k": 3.1}])
def test_max_picks_the_larger(values):
    assert figures.worst(values, "max") == ("5k", 7.4)


def test_negative_values():
    assert figures.worst({"a": -12.0, "b": 4.0}, "min") == ("a", -12.0)
    assert figures.worst({"a": -12.0, "b": 4.0}, "max") == ("b", 4.0)


def test_empty_and_unknown_mode_fail():
    with pytest.raises(MeasureError):
        figures.worst({}, "min")
    with pytest.raises(MeasureError):
        figures.worst({"a": 1.0}, "mean")
