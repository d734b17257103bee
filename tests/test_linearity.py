"""ToT linearity tests."""

import math

import numpy as np
import pytest

from gamutpixel.errors import LinearityError
from gamutpixel.linearity import inl_percent, reversals


# Integral nonlinearity

def test_straight_line_gives_zero():
    charge = np.array([0.5, 1.0, 2.0, 4.0, 8.0])
    assert inl_percent(charge, 10.0 + 25.0 * charge) == pytest.approx(0.0, abs=1e-9)


def test_one_point_moved_even_spacing():
    # Moving point k by d changes the residuals by d (e_k - H e_k), with the
    # hat matrix H[j, k] = 1/n + (q_j - qm)(q_k - qm) / Sxx. Here q = 1..5 fC,
    # ToT = 20 q ns and the point at q = 3 = qm moves by d = 5 ns. Every
    # H[j, k] is 1/5, so its residual is 5 (1 - 1/5) = 4 ns and the fitted
    # ToT at 5 fC is 100 + 5/5 = 101 ns. INL = 4 / 101 = 3.9604 %.
    charge = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    tot = 20.0 * charge
    tot[2] += 5.0
    assert inl_percent(charge, tot) == pytest.approx(400.0 / 101.0, rel=1e-9)


def test_one_point_moved_uneven_spacing():
    # q = 0.5, 1, 2, 4, 8 fC and ToT = 10 + 25 q ns, so qm = 3.1 fC and
    # Sxx = 2.6^2 + 2.1^2 + 1.1^2 + 0.9^2 + 4.9^2 = 37.2 fC^2. The point at
    # q = 2 moves by d = 6 ns. H[k, k] = 0.2 + 1.1^2 / 37.2 = 0.232527, so its
    # residual is 6 (1 - 0.232527) = 4.604839 ns (the others stay below
    # 6 x 0.276882 = 1.66 ns). H[8 fC, k] = 0.2 - 4.9 x 1.1 / 37.2 = 0.055108,
    # so the fitted ToT at 8 fC is 210 + 6 x 0.055108 = 210.330645 ns.
    # INL = 4.604839 / 210.330645 = 2.189333 %.
    charge = np.array([0.5, 1.0, 2.0, 4.0, 8.0])
    tot = 10.0 + 25.0 * charge
    tot[2] += 6.0
    assert inl_percent(charge, tot) == pytest.approx(2.189333, rel=1e-5)

    # Given full scale
    assert inl_percent(charge, tot, full_scale_tot=200.0) == pytest.approx(2.302419, rel=1e-5)


def test_point_moved_down():
    # Same scan as above with d = -6 ns: the residual is 4.604839 ns again
    # and the fitted ToT at 8 fC is 210 - 0.330645 = 209.669355 ns.
    charge = np.array([0.5, 1.0, 2.0, 4.0, 8.0])
    tot = 10.0 + 25.0 * charge
    tot[2] -= 6.0
    assert inl_percent(charge, tot) == pytest.approx(4.604839 / 209.669355 * 100.0, rel=1e-5)


def test_unsorted_points_give_same_inl():
    charge = np.array([0.5, 1.0, 2.0, 4.0, 8.0])
    tot = 10.0 + 25.0 * charge
    tot[2] += 6.0
    order = [3, 0, 4, 2, 1]
    assert inl_percent(charge[order], tot[order]) == pytest.approx(2.189333, rel=1e-5)


# Reversals

def test_reversal_count():
    charge = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    tot = [10.0, 20.0, 15.0, 30.0, 30.0, 40.0]
    assert reversals(charge, tot) == 2


def test_reversal_count_unsorted():
    charge = [4.0, 1.0, 6.0, 3.0, 5.0, 2.0]
    tot = [30.0, 10.0, 40.0, 15.0, 30.0, 20.0]
    assert reversals(charge, tot) == 2


def test_monotonic_scan_has_no_reversal():
    charge = [0.5, 1.0, 2.0, 4.0, 8.0]
    assert reversals(charge, [12.0, 14.0, 19.0, 30.0, 51.0]) == 0


def test_repeated_charge_raises():
    with pytest.raises(LinearityError, match="twice"):
        reversals([1.0, 2.0, 2.0], [1.0, 2.0, 3.0])


# Input checks

@pytest.mark.parametrize("function", [inl_percent, reversals])
@pytest.mark.parametrize(
    "charge, tot, match",
    [
        ([1.0, 2.0, 3.0], [1.0, 2.0], "shape"),
        ([1.0, 2.0], [1.0, 2.0], "at least 3"),
        ([1.0, 2.0, math.nan], [1.0, 2.0, 3.0], "NaN"),
        ([1.0, 2.0, 3.0], [1.0, math.nan, 3.0], "NaN"),
    ],
)
def test_bad_scan_raises(function, charge, tot, match):
    with pytest.raises(LinearityError, match=match):
        function(charge, tot)


def test_flat_charge_raises():
    with pytest.raises(LinearityError, match="same charge"):
        inl_percent([2.0, 2.0, 2.0], [1.0, 2.0, 3.0])


def test_negative_full_scale_raises():
    with pytest.raises(LinearityError, match="not positive"):
        inl_percent([1.0, 2.0, 3.0], [10.0, 0.0, -10.0])
