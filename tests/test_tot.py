"""Hit timing and ToT tests."""

import math

import numpy as np
import pytest

from gamutpixel.errors import TimingError

from gamutpixel.tot import crossing, leading_edge, pulses, settle_time, single_pulse, tot

LEVEL = 0.6
NS = 1e-9


def record(corners, count=60, seed=1):
    # Sample the corners and random times between them. The record is
    # linear between corners, so interpolation gives exact crossings.
    corner_times = np.array([time for time, _ in corners])
    corner_values = np.array([value for _, value in corners])
    rng = np.random.default_rng(seed)
    times = rng.uniform(corner_times[0], corner_times[-1], count)
    times = np.union1d(times, corner_times)
    return times, np.interp(times, corner_times, corner_values)


ONE_PULSE = [
    (0.0, 0.0),
    (10.0 * NS, 0.0),
    (10.2 * NS, 1.2),
    (85.0 * NS, 1.2),
    (85.2 * NS, 0.0),
    (120.0 * NS, 0.0),
]

TWO_PULSES = [
    (0.0, 0.0),
    (10.0 * NS, 0.0),
    (10.2 * NS, 1.2),
    (30.0 * NS, 1.2),
    (30.4 * NS, 0.0),
    (50.0 * NS, 0.0),
    (50.1 * NS, 1.2),
    (62.0 * NS, 1.2),
    (62.1 * NS, 0.0),
    (80.0 * NS, 0.0),
]


# Single pulse

def test_leading_edge_and_tot_of_one_pulse():
    t, v = record(ONE_PULSE)
    assert np.ptp(np.diff(t)) > 1 * NS
    assert leading_edge(t, v, LEVEL, after=5 * NS) == pytest.approx(10.1 * NS, rel=1e-3)
    assert tot(t, v, LEVEL, after=5 * NS) == pytest.approx(75.0 * NS, rel=1e-3)


def test_pulse_found_from_record_start():
    t, v = record(ONE_PULSE, seed=2)
    assert single_pulse(t, v, LEVEL, after=0.0) == (
        pytest.approx(10.1 * NS, rel=1e-3),
        pytest.approx(85.1 * NS, rel=1e-3),
    )


def test_sample_exactly_at_level():
    t = np.array([0.0, 1.0, 1.05, 1.1, 3.0, 5.0, 5.05, 5.1, 8.0]) * NS
    v = np.array([0.0, 0.0, 0.6, 1.2, 1.2, 1.2, 0.6, 0.0, 0.0])
    assert leading_edge(t, v, LEVEL, after=0.0) == pytest.approx(1.05 * NS, rel=1e-9)
    assert tot(t, v, LEVEL, after=0.0) == pytest.approx(4.0 * NS, rel=1e-9)


def test_pulse_in_a_slow_record():
    # Coarse steps around the edges must be interpolated, not rounded to a sample
    t = np.array([0.0, 9.0, 11.0, 50.0, 84.0, 86.0, 100.0]) * NS
    v = np.array([0.0, 0.0, 1.2, 1.2, 1.2, 0.0, 0.0])
    assert leading_edge(t, v, LEVEL, after=0.0) == pytest.approx(10.0 * NS, rel=1e-9)
    assert tot(t, v, LEVEL, after=0.0) == pytest.approx(75.0 * NS, rel=1e-9)


# Several pulses

def test_two_pulses_give_two():
    t, v = record(TWO_PULSES, seed=3)
    found = pulses(t, v, LEVEL)
    assert len(found) == 2
    expected = [(10.1 * NS, 30.2 * NS), (50.05 * NS, 62.05 * NS)]
    for (t_rise, t_fall), (want_rise, want_fall) in zip(found, expected):
        assert t_rise == pytest.approx(want_rise, rel=1e-3)
        assert t_fall == pytest.approx(want_fall, rel=1e-3)


def test_window_selects_one_of_two_pulses():
    t, v = record(TWO_PULSES, seed=4)
    assert tot(t, v, LEVEL, after=0.0, before=40 * NS) == pytest.approx(20.1 * NS, rel=1e-3)
    assert tot(t, v, LEVEL, after=40 * NS) == pytest.approx(12.0 * NS, rel=1e-3)
    assert leading_edge(t, v, LEVEL, after=40 * NS) == pytest.approx(50.05 * NS, rel=1e-3)


def test_two_pulses_in_window_raise():
    t, v = record(TWO_PULSES, seed=5)
    with pytest.raises(TimingError, match="2 pulses"):
        tot(t, v, LEVEL, after=0.0)


# Missing or unfinished pulses

def test_pulse_high_at_end_raises():
    t, v = record([(0.0, 0.0), (10.0 * NS, 0.0), (10.2 * NS, 1.2), (50.0 * NS, 1.2)])
    assert pulses(t, v, LEVEL) == []
    with pytest.raises(TimingError, match="still high"):
        tot(t, v, LEVEL, after=0.0)
    with pytest.raises(TimingError, match="still high"):
        leading_edge(t, v, LEVEL, after=0.0)


def test_no_pulse_raises():
    t, v = record([(0.0, 0.0), (50.0 * NS, 0.0)])
    with pytest.raises(TimingError, match="no pulse"):
        tot(t, v, LEVEL, after=0.0)


def test_pulse_below_level_raises():
    t, v = record([(0.0, 0.0), (10.0 * NS, 0.0), (12.0 * NS, 0.55), (20.0 * NS, 0.0), (50.0 * NS, 0.0)])
    assert pulses(t, v, LEVEL) == []
    with pytest.raises(TimingError, match="no pulse"):
        leading_edge(t, v, LEVEL, after=0.0)


def test_pulse_before_window_raises():
    t, v = record(ONE_PULSE, seed=6)
    with pytest.raises(TimingError, match="no pulse"):
        tot(t, v, LEVEL, after=90 * NS)
    with pytest.raises(TimingError, match="already high"):
        tot(t, v, LEVEL, after=40 * NS)


# Inverted pulses

def test_inverted_pulse_gives_no_negative_tot():
    corners = [(0.0, 1.2), (20.0 * NS, 1.2), (20.2 * NS, 0.0), (70.0 * NS, 0.0), (70.2 * NS, 1.2), (100.0 * NS, 1.2)]
    t, v = record(corners, seed=7)
    assert pulses(t, v, LEVEL) == []
    with pytest.raises(TimingError, match="already high"):
        tot(t, v, LEVEL, after=0.0)
    with pytest.raises(TimingError, match="still high"):
        tot(t, v, LEVEL, after=30 * NS)


def test_inverted_start_then_full_pulse():
    corners = [
        (0.0, 1.2),
        (20.0 * NS, 1.2),
        (20.2 * NS, 0.0),
        (70.0 * NS, 0.0),
        (70.2 * NS, 1.2),
        (90.0 * NS, 1.2),
        (90.2 * NS, 0.0),
        (100.0 * NS, 0.0),
    ]
    t, v = record(corners, seed=8)
    found = pulses(t, v, LEVEL)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(70.1 * NS, rel=1e-3)
    assert found[0][1] == pytest.approx(90.1 * NS, rel=1e-3)
    assert tot(t, v, LEVEL, after=30 * NS) == pytest.approx(20.0 * NS, rel=1e-3)


# Record checks

@pytest.mark.parametrize(
    "t, v, match",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "shape"),
        ([0.0], [0.0], "at least 2"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], "NaN"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
    ],
)
def test_bad_record_raises(t, v, match):
    with pytest.raises(TimingError, match=match):
        pulses(t, v, LEVEL)


# Analog crossings

def test_rise_time_10_90_of_exponential():
    tau = 20 * NS
    start = 5 * NS
    rng = np.random.default_rng(9)
    t = np.union1d(rng.uniform(0.0, 300 * NS, 20000), [0.0, start])
    v = 0.3 + 0.5 * (1.0 - np.exp(-np.clip(t - start, 0.0, None) / tau))
    t10 = crossing(t, v, 0.35, "rise", after=0.0)
    t90 = crossing(t, v, 0.75, "rise", after=0.0)
    assert t10 == pytest.approx(start + tau * math.log(10 / 9), rel=1e-3)
    assert t90 == pytest.approx(start + tau * math.log(10), rel=1e-3)
    assert t90 - t10 == pytest.approx(tau * math.log(9), rel=1e-3)


def test_crossing_directions():
    t, v = record([(0.0, 0.2), (10.0 * NS, 1.0), (30.0 * NS, 0.2), (40.0 * NS, 0.2)], seed=10)
    assert crossing(t, v, 0.6, "rise") == pytest.approx(5.0 * NS, rel=1e-9)
    assert crossing(t, v, 0.6, "fall") == pytest.approx(20.0 * NS, rel=1e-9)
    assert crossing(t, v, 0.6, "cross", after=6 * NS) == pytest.approx(20.0 * NS, rel=1e-9)
    with pytest.raises(TimingError, match="no rise"):
        crossing(t, v, 0.6, "rise", after=6 * NS)
    with pytest.raises(TimingError, match="direction"):
        crossing(t, v, 0.6, "up")


def test_settle_time_known_answer():
    # exponential settling from 0 to 1 V with tau 10 us: 1 mV band reached at tau ln(1000)
    t = np.linspace(0, 200e-6, 20001)
    v = 1.0 - np.exp(-t / 10e-6)
    assert settle_time(t, v, 1.0, 1e-3) == pytest.approx(10e-6 * np.log(1000), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    # settled at 5 us, then a kick out of the band at 50 us that is back at 60 us
    t = np.linspace(0, 100e-6, 1001)
    v = np.where(t < 5e-6, 0.5, 1.0)
    v = np.where((t > 50e-6) & (t < 60e-6), 1.01, v)
    assert settle_time(t, v, 1.0, 1e-3) == pytest.approx(60e-6, abs=0.2e-6)


def test_settle_time_unsettled_record_raises():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(TimingError):
        settle_time(t, 1.0 - np.exp(-t / 10e-6), 1.0, 1e-3)
    with pytest.raises(TimingError):
        settle_time(t, np.ones_like(t), 1.0, 0.0)
