"""Trim search in the channel transient: logic levels, hits a request and the code."""

import math

import numpy as np

from gamutpixel.errors import MeasurementError
from gamutpixel.trim import BITS

LOW = 0.3
HIGH = 0.7


def logic_level(t, v, at, vdd):
    """0 or 1 for a digital node at `at`, read against 30 and 70 % of vdd.

    A level between the two, or an instant outside the record, raises
    MeasurementError, because the node is then switching or undefined.
    """
    t, v = _record(t, v)
    at = float(at)
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"supply {vdd!r} V is not a positive number")
    if not math.isfinite(at) or not t[0] <= at <= t[-1]:
        raise MeasurementError(f"{at!r} s is outside the record ({t[0]:.6g} s to {t[-1]:.6g} s)")
    level = float(np.interp(at, t, v))
    if level <= LOW * vdd:
        return 0
    if level >= HIGH * vdd:
        return 1
    raise MeasurementError(f"level {level:.4g} V at {at:.6g} s is neither low nor high")


def read_code(t, levels, at, vdd):
    """The trim code at `at` from the four bit levels, trim0 first."""
    if len(levels) != BITS:
        raise MeasurementError(f"{len(levels)} bit levels, expected {BITS}")
    return sum(logic_level(t, level, at, vdd) << bit for bit, level in enumerate(levels))


def rising_edges(t, v, level, after=None, before=None):
    """Times at which `v` rises through `level`, from `after` to before `before`."""
    t, v = _record(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise MeasurementError(f"level {level!r} is not finite")
    high = v > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times < before]
    return [float(time) for time in times]


def hits_per_request(requests, hits, window):
    """Count the hits that rise within `window` after each request.

    Returns the count for each request and the hits that follow no request.
    """
    requests = sorted(float(time) for time in requests)
    window = float(window)
    if not math.isfinite(window) or window <= 0:
        raise MeasurementError(f"window {window!r} s must be positive")
    for first, second in zip(requests, requests[1:]):
        if second - first < window:
            raise MeasurementError(
                f"requests at {first:.6g} and {second:.6g} s are closer than the {window:.6g} s window"
            )
    counts = [0] * len(requests)
    strays = []
    for time in sorted(float(hit) for hit in hits):
        owner = [index for index, start in enumerate(requests) if start <= time < start + window]
        if owner:
            counts[owner[0]] += 1
        else:
            strays.append(time)
    return counts, strays


def search_code(counts, injections):
    """The code that the search must settle on, given the hits of each request.

    `counts` holds the hits of each request, `injections` requests a bit
    from the MSB down. A request fires if it has one hit or more, as the
    hit latch takes one, and a bit is kept where more than half of its
    requests fired. Returns the code and, for each bit, the trial code and
    the number of requests that fired.
    """
    injections = int(injections)
    if injections < 1:
        raise MeasurementError(f"{injections} injections a bit")
    if len(counts) != BITS * injections:
        raise MeasurementError(f"{len(counts)} requests, expected {BITS * injections} ({injections} a bit)")
    if any(int(count) != count or count < 0 for count in counts):
        raise MeasurementError(f"hit counts must be whole numbers of 0 or more: {list(counts)}")

    # Walk the bits from the MSB down
    code = 0
    steps = []
    for step, bit in enumerate(reversed(range(BITS))):
        trial = code | (1 << bit)
        fired = sum(count > 0 for count in counts[step * injections:(step + 1) * injections])
        steps.append((trial, fired))
        if 2 * fired > injections:
            code = trial
    return code, steps


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"time and value must be equal arrays of 2 samples or more ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record holds NaN or infinite samples")
    if not np.all(np.diff(t) > 0):
        raise MeasurementError("time does not increase")
    return t, v
