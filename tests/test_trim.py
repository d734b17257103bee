"""Trim search tests."""

import pytest

from gamutpixel.errors import MeasurementError
from gamutpixel.trim import outside_span, search

# 500 e plus 75 e a code
LINEAR = [500 + 75 * code for code in range(16)]


def test_known_code():
    # 900 + 37.5 = 937.5 e; code 5 is 875 e and code 6 is 950 e
    assert search(LINEAR, 900, 75) == 5


def test_all_fire_gives_top_code():
    assert search([0.0] * 16, 900, 75) == 15


def test_none_fire_gives_code_zero():
    assert search([5000.0] * 16, 900, 75) == 0


def test_tie_fires():
    # code 6 sits exactly at 900 + 37.5
    table = [500 + 87.5 * code / 1.0 for code in range(16)]
    table[6] = 937.5
    assert search(table, 900, 75) == 6


def test_search_follows_msb_first_on_a_non_monotonic_table():
    # code 8 fires, code 12 does not, code 10 does not, code 9 fires
    table = [1e4] * 16
    table[8] = 100.0
    table[9] = 200.0
    assert search(table, 900, 75) == 9


def test_outside_span_both_ends():
    assert outside_span(LINEAR, 400)
    assert outside_span(LINEAR, 1700)
    assert not outside_span(LINEAR, 900)


def test_bad_tables_raise():
    with pytest.raises(MeasurementError):
        search(LINEAR[:15], 900, 75)
    with pytest.raises(MeasurementError):
        search(LINEAR[:15] + [float("nan")], 900, 75)
    with pytest.raises(MeasurementError):
        search(LINEAR, float("inf"), 75)
