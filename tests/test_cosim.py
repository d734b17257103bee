"""Cosim measurement tests."""

import numpy as np
import pytest

from gamutpixel.cosim import hits_per_request, logic_level, read_code, rising_edges, search_code
from gamutpixel.errors import MeasurementError

VDD = 1.2
T = np.linspace(0.0, 10e-6, 1001)


def step(at, high=VDD):
    return np.where(T >= at, high, 0.0)


def test_levels_and_code():
    # code 5: trim0 and trim2 high
    levels = [step(0.0), step(20e-6), step(0.0), step(20e-6)]
    assert logic_level(T, step(2e-6), 1e-6, VDD) == 0
    assert logic_level(T, step(2e-6), 3e-6, VDD) == 1
    assert read_code(T, levels, 5e-6, VDD) == 5


def test_level_between_rails_raises():
    with pytest.raises(MeasurementError):
        logic_level(T, np.full(T.size, 0.5 * VDD), 5e-6, VDD)
    with pytest.raises(MeasurementError):
        logic_level(T, step(2e-6), 11e-6, VDD)
    with pytest.raises(MeasurementError):
        read_code(T, [step(0.0)] * 3, 5e-6, VDD)


def test_rising_edges_interpolate():
    # a 1 V ramp over 10 ns crosses 0.5 V half way
    t = np.array([0.0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 3e-6, 3.01e-6, 4e-6])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert rising_edges(t, v, 0.5) == pytest.approx([1.005e-6, 3.005e-6])
    assert rising_edges(t, v, 0.5, after=2e-6) == pytest.approx([3.005e-6])
    assert rising_edges(t, v, 0.5, before=2e-6) == pytest.approx([1.005e-6])


def test_garbled_record_raises():
    with pytest.raises(MeasurementError):
        rising_edges(T, np.full(T.size, np.nan), 0.5)
    with pytest.raises(MeasurementError):
        rising_edges(T[::-1], step(2e-6), 0.5)
    with pytest.raises(MeasurementError):
        rising_edges(T, step(2e-6)[:-1], 0.5)


def test_hits_are_given_to_their_request():
    counts, strays = hits_per_request([0.0, 3e-6, 6e-6], [0.5e-6, 6.2e-6, 6.3e-6, 10e-6], 2e-6)
    assert counts == [1, 0, 2]
    assert strays == [10e-6]


def test_overlapping_windows_raise():
    with pytest.raises(MeasurementError):
        hits_per_request([0.0, 1e-6], [], 2e-6)
    with pytest.raises(MeasurementError):
        hits_per_request([0.0], [], 0.0)


def test_search_code_known_answer():
    # trial 8 none, trial 4 all, trial 6 none, trial 5 two of three
    code, steps = search_code([0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1], 3)
    assert code == 5
    assert steps == [(8, 0), (4, 3), (6, 0), (5, 2)]


def test_search_code_majority_and_double_pulses():
    # one of three is not a majority; a double pulse fires its request once
    code, steps = search_code([1, 0, 0, 2, 1, 0, 0, 0, 0, 0, 0, 0], 3)
    assert steps == [(8, 1), (4, 2), (6, 0), (5, 0)]
    assert code == 4


def test_search_code_bad_counts_raise():
    with pytest.raises(MeasurementError):
        search_code([0] * 11, 3)
    with pytest.raises(MeasurementError):
        search_code([0] * 11 + [-1], 3)
    with pytest.raises(MeasurementError):
        search_code([0] * 11 + [0.5], 3)
