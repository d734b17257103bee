"""Injected charge from the current of the injection source."""

import numpy as np

from gamutpixel.errors import MeasurementError

ELECTRON = 1.602176634e-19


def injected_electrons(t, current, start, stop):
    """Charge delivered by a source between start and stop, in electrons.

    ngspice reports a source's current flowing into its positive terminal, so
    the charge delivered to the circuit is minus its integral.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2:
        raise MeasurementError("time and current must be equal arrays of 2 points or more")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("current holds NaN or infinity")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the record")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return -np.trapezoid(values, times) / ELECTRON
