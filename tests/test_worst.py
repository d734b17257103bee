"""Worst-case tests."""

import math

import pytest

from gamutpixel.errors import MeasurementError
from gamutpixel.worst import worst


# Least value

def test_min_with_worst_first():
    margins = {"ss_cold": 48.5, "tt": 62.0, "ff_hot": 55.0}
    assert worst(margins, "min") == (48.5, "ss_cold")


def test_min_with_worst_last():
    margins = {"tt": 62.0, "ff_hot": 55.0, "ss_cold": 48.5}
    assert worst(margins, "min") == (48.5, "ss_cold")


def test_min_with_negative_value():
    margins = {"tt": 12.0, "ff_hot": -3.0, "ss_cold": 4.0}
    assert worst(margins, "min") == (-3.0, "ff_hot")


# Largest value

def test_max_with_worst_first():
    delays = {"ss_cold": 7.2e-9, "tt": 4.1e-9, "ff_hot": 3.3e-9}
    assert worst(delays, "max") == (7.2e-9, "ss_cold")


def test_max_with_worst_last():
    delays = {"ff_hot": 3.3e-9, "tt": 4.1e-9, "ss_cold": 7.2e-9}
    assert worst(delays, "max") == (7.2e-9, "ss_cold")


def test_tie_keeps_first_name():
    assert worst({"tt": 1.0, "ss_cold": 1.0}, "max") == (1.0, "tt")


# Input checks

@pytest.mark.parametrize(
    "values, sense, match",
    [
        ({}, "min", "no figures"),
        ({"tt": 1.0, "ss_cold": math.nan}, "min", "ss_cold: figure is NaN"),
        ({"tt": 1.0, "ss_cold": "failed"}, "max", "not a number"),
        ({"tt": 1.0, "ss_cold": None}, "max", "not a number"),
        ({"tt": 1.0}, "least", "sense"),
    ],
)
def test_bad_figures_raise(values, sense, match):
    with pytest.raises(MeasurementError, match=match):
        worst(values, sense)
