"""ToT linearity over a charge scan."""

import math

import numpy as np

from gamutpixel.errors import LinearityError


def inl_percent(charge, tot, full_scale_tot=None):
    """Integral nonlinearity of ToT against injected charge, in percent.

    The largest distance of a point from the least-squares straight line,
    divided by the ToT at full scale. Unless `full_scale_tot` is given,
    the full scale is the fitted ToT at the largest charge. The charge is
    the measured injected charge and need not be evenly spaced.
    """
    charge, tot = _scan(charge, tot)
    if np.ptp(charge) == 0:
        raise LinearityError("every point has the same charge, so no line can be fitted")

    # Fit the line
    mean_charge = charge.mean()
    offset_charge = charge - mean_charge
    slope = np.dot(offset_charge, tot - tot.mean()) / np.dot(offset_charge, offset_charge)
    intercept = tot.mean() - slope * mean_charge
    residual = tot - (intercept + slope * charge)

    # Scale to full scale
    if full_scale_tot is None:
        full_scale = intercept + slope * charge.max()
    else:
        full_scale = float(full_scale_tot)
    if not math.isfinite(full_scale) or full_scale <= 0:
        raise LinearityError(f"full-scale ToT {full_scale:.6g} is not positive")
    return float(np.max(np.abs(residual)) / full_scale * 100.0)


def reversals(charge, tot):
    """Number of steps where ToT does not increase with charge.

    The points are taken in order of charge, and a step with equal ToT
    counts as a reversal.
    """
    charge, tot = _scan(charge, tot)
    order = np.argsort(charge, kind="stable")
    charge = charge[order]
    tot = tot[order]
    if np.any(np.diff(charge) == 0):
        repeated = charge[1:][np.diff(charge) == 0][0]
        raise LinearityError(f"charge {repeated:.6g} appears twice, so the order of its points is unknown")
    return int(np.count_nonzero(np.diff(tot) <= 0))


def _scan(charge, tot):
    charge = np.asarray(charge, dtype=float)
    tot = np.asarray(tot, dtype=float)
    if charge.ndim != 1 or tot.ndim != 1 or charge.size != tot.size:
        raise LinearityError(f"charge and ToT differ in shape ({charge.shape} and {tot.shape})")
    if charge.size < 3:
        raise LinearityError(f"{charge.size} points, at least 3 are needed")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(tot))):
        raise LinearityError("charge or ToT holds NaN or infinite values")
    return charge, tot
