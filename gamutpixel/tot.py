"""Hit timing and time over threshold."""

import math

import numpy as np

from gamutpixel.errors import TimingError

DIRECTIONS = ("rise", "fall", "cross")


def pulses(t, v, level):
    """Complete pulses of a digital record as (t_rise, t_fall) pairs.

    Each rising crossing of `level` is paired with the next falling one,
    both placed by linear interpolation between samples. A pulse already
    high at the start of the record, or still high at its end, has an
    unknown width and is left out.
    """
    t, v = _record(t, v)
    level = _level(level)
    times, rising = _crossings(t, v, level)

    # Pair edges
    found = []
    start = None
    for time, up in zip(times, rising):
        if up:
            start = time
        elif start is not None:
            found.append((float(start), float(time)))
            start = None
    return found


def single_pulse(t, v, level, after, before=None):
    """The one pulse that rises at or after `after` (and before `before`).

    Raises TimingError when the hit output is already high at `after`,
    when no pulse or more than one pulse rises in the window, or when the
    pulse has not ended by the end of the record.
    """
    t, v = _record(t, v)
    level = _level(level)
    after = _time(after, "after")
    if before is not None:
        before = _time(before, "before")
        if before <= after:
            raise TimingError(f"window ends at {before:.6g} s, before it starts at {after:.6g} s")
    if not t[0] <= after <= t[-1]:
        raise TimingError(f"{after:.6g} s is outside the record ({t[0]:.6g} s to {t[-1]:.6g} s)")

    # Refuse a hit already asserted, because its leading edge lies before the window
    if np.interp(after, t, v) > level:
        raise TimingError(f"hit is already high at {after:.6g} s")

    # Find the rising edge
    times, rising = _crossings(t, v, level)
    window = times >= after
    if before is not None:
        window &= times < before
    rises = times[rising & window]
    span = f"after {after:.6g} s" if before is None else f"from {after:.6g} s to {before:.6g} s"
    if rises.size == 0:
        raise TimingError(f"no pulse {span}")
    if rises.size > 1:
        listed = ", ".join(f"{time:.6g}" for time in rises[:5])
        raise TimingError(f"{rises.size} pulses {span} where one is expected (rising at {listed} s)")
    t_rise = float(rises[0])

    # Find the falling edge
    falls = times[~rising & (times > t_rise)]
    if falls.size == 0:
        raise TimingError(
            f"pulse rising at {t_rise:.6g} s is still high at the end of the record "
            f"({t[-1]:.6g} s), so its time over threshold is unknown"
        )
    return t_rise, float(falls[0])


def leading_edge(t, v, level, after, before=None):
    """Rising crossing time of the single pulse after `after`."""
    return single_pulse(t, v, level, after, before)[0]


def tot(t, v, level, after, before=None):
    """Time over threshold of the single pulse after `after`."""
    t_rise, t_fall = single_pulse(t, v, level, after, before)
    return t_fall - t_rise


def crossing(t, v, level, direction, after=None):
    """First crossing of `level` in `direction` at or after `after`.

    `direction` is "rise", "fall" or "cross" (either). The time is placed
    by linear interpolation between the two samples around the crossing.
    """
    t, v = _record(t, v)
    level = _level(level)
    if direction not in DIRECTIONS:
        raise TimingError(f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    after = t[0] if after is None else _time(after, "after")

    # Select edges
    times, rising = _crossings(t, v, level)
    if direction == "rise":
        times = times[rising]
    elif direction == "fall":
        times = times[~rising]
    times = times[times >= after]
    if times.size == 0:
        raise TimingError(f"no {direction} through {level:.6g} after {after:.6g} s")
    return float(times[0])


def _crossings(t, v, level):
    # Count a sample exactly at the level as low, so that a crossing is
    # bracketed by one low and one high sample and the slope is never zero.
    high = v > level
    index = np.nonzero(high[1:] != high[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, high[index + 1]


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise TimingError(f"time and value differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise TimingError(f"{t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise TimingError("record holds NaN or infinite samples")
    if not np.all(np.diff(t) > 0):
        bad = int(np.argmax(np.diff(t) <= 0))
        raise TimingError(f"time does not increase at sample {bad + 1} ({t[bad + 1]:.9g} s)")
    return t, v


def _level(level):
    level = float(level)
    if not math.isfinite(level):
        raise TimingError(f"level {level} is not finite")
    return level


def _time(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise TimingError(f"{name} time {value} is not finite")
    return value


def settle_time(t, v, final, tolerance):
    """The last time the record is farther than `tolerance` from `final`.

    Raises TimingError where the record ends outside the band, because the
    settling time is then unknown.
    """
    t, v = _record(t, v)
    tolerance = float(tolerance)
    if not math.isfinite(tolerance) or tolerance <= 0:
        raise TimingError(f"tolerance {tolerance!r} must be positive")
    outside = np.abs(v - float(final)) > tolerance
    if outside[-1]:
        raise TimingError(f"the record ends {v[-1] - final:+.6g} from the final value, outside the band")
    if not outside.any():
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(t[last + 1])
