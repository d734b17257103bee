"""Threshold trim: the binary search of the trim logic over a threshold table."""

import math

from gamutpixel.errors import MeasurementError

BITS = 4
CODES = 1 << BITS


def search(thresholds, target, lsb):
    """Code that the trim logic settles on, from the MSB down.

    `thresholds` holds the threshold in electrons at each code, 0 to 15.
    Each step sets the bit under test, injects `target` plus half an LSB and
    keeps the bit if the hit fires, that is if the threshold at the trial
    code is at or below the injected charge. A tie fires, as a comparator
    that trips exactly at the injected charge is taken to fire.
    """
    table = _table(thresholds)
    injected = float(target) + 0.5 * float(lsb)
    if not math.isfinite(injected):
        raise MeasurementError(f"target {target!r} and lsb {lsb!r} give no finite charge")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if table[trial] <= injected:
            code = trial
    return code


def outside_span(thresholds, target):
    """True where the target lies below code 0 or above code 15."""
    table = _table(thresholds)
    return not min(table) <= float(target) <= max(table)


def _table(thresholds):
    table = [float(value) for value in thresholds]
    if len(table) != CODES:
        raise MeasurementError(f"{len(table)} thresholds, expected {CODES}")
    if not all(math.isfinite(value) for value in table):
        raise MeasurementError("a threshold is NaN or infinite")
    return table
