"""Injected charge from the injection capacitor and the step across it."""

import math

import numpy as np

from gamutpixel.errors import MeasurementError

ELECTRON = 1.602176634e-19


def read_capacitance(path):
    """The injection capacitance in farads, as the bench's AC run wrote it."""
    try:
        with open(path) as handle:
            tokens = handle.read().split()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(tokens) != 1:
        raise MeasurementError(f"{path}: expected one number, found {len(tokens)} tokens")
    try:
        value = float(tokens[0])
    except ValueError as error:
        raise MeasurementError(f"{path}: {tokens[0]!r} is not a number") from error
    if not math.isfinite(value) or not 1e-16 < value < 1e-12:
        raise MeasurementError(f"{path}: {value!r} F is not a plausible injection capacitance")
    return value


def step_electrons(capacitance, t, top, bottom, before, after):
    """Charge moved through a capacitor between two instants, in electrons.

    The charge is the capacitance times the change of the voltage across it,
    top minus bottom, from `before` to `after`. Taken with `after` once the
    amplifier input has settled back, it is the whole injected charge, which
    a current integral over a fast edge only approximates.
    """
    t = np.asarray(t, dtype=float)
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if t.ndim != 1 or t.shape != top.shape or t.shape != bottom.shape or t.size < 2:
        raise MeasurementError("time and voltages must be equal arrays of 2 points or more")
    across = top - bottom
    if not np.all(np.isfinite(across)):
        raise MeasurementError("voltages hold NaN or infinity")
    if not t[0] <= before < after <= t[-1]:
        raise MeasurementError(f"instants {before:g} and {after:g} s are not inside the record in order")
    change = np.interp(after, t, across) - np.interp(before, t, across)
    return capacitance * change / ELECTRON
