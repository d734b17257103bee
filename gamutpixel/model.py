"""Channel model: charge, discharge, comparator, walk and jitter."""

import math
from dataclasses import dataclass

import numpy as np

from gamutpixel.errors import MeasurementError

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
STEP = 0.5e-9
LONGEST = 12e-6


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / ELECTRON


@dataclass(frozen=True)
class Feedback:
    """Charge on the feedback against the swing of out, and sfo against out.

    `charge` is in electrons, `out` and `sfo` are the swings below the
    baseline in volts, each starting at zero and increasing.
    """

    charge: np.ndarray
    out: np.ndarray
    sfo: np.ndarray

    def swing(self, charge):
        """Swing of out for a charge in electrons, linear beyond the last point."""
        return _extend(charge, self.charge, self.out)

    def follower(self, out):
        """Swing of sfo for a swing of out."""
        return _extend(out, self.out, self.sfo)

    def sfo_swing(self, charge):
        return self.follower(self.swing(charge))


def feedback_curve(charge, out, sfo):
    """Feedback curve from settled steps, with the origin added."""
    charge = _finite(charge, "charge")
    out = _finite(out, "out swing")
    sfo = _finite(sfo, "sfo swing")
    if not charge.shape == out.shape == sfo.shape or charge.size < 3:
        raise MeasurementError("the feedback curve needs at least 3 points of charge, out and sfo")
    for name, values in (("charge", charge), ("out swing", out), ("sfo swing", sfo)):
        if values[0] <= 0 or np.any(np.diff(values) <= 0):
            raise MeasurementError(f"{name} does not rise from above zero at every step")
    return Feedback(np.concatenate(([0.0], charge)), np.concatenate(([0.0], out)), np.concatenate(([0.0], sfo)))


def adaptive_fit(charge, out):
    """Cf, Cadd and the knee of Q = Cf V + Cadd max(0, V - knee).

    V is the swing of out below its baseline, Q the charge in electrons. The
    knee is searched on a fine grid, Cf and Cadd follow by least squares for
    each. Returns Cf and Cadd in farads, the knee in volts and the rms misfit
    relative to the charge.
    """
    charge = _finite(charge, "charge")
    out = _finite(out, "out swing")
    if charge.shape != out.shape or charge.size < 4:
        raise MeasurementError("the adaptive fit needs at least 4 points")
    # weigh each point by its own charge, so the small steps set Cf
    best = None
    weight = 1.0 / charge
    for knee in np.linspace(out.min(), out.max(), 400)[1:-1]:
        basis = np.column_stack((out, np.maximum(0.0, out - knee)))
        coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], charge * weight, rcond=None)
        misfit = float(np.sqrt(np.mean(((basis @ coefficients - charge) * weight) ** 2)))
        if best is None or misfit < best[3]:
            best = (coefficients[0] * ELECTRON, coefficients[1] * ELECTRON, float(knee), misfit)
    return best


def step_response(t, swing, start, settled, until):
    """Normalised step response on the model's time grid, from `start` to `until`.

    `swing` is the move of sfo from its level before the step. The response
    is divided by its value at `settled` after the start, so that it agrees
    with the feedback curve taken the same time after each step. The model
    holds the last value beyond `until`.
    """
    t = _finite(t, "time")
    swing = _finite(swing, "swing")
    if t.shape != swing.shape or not np.all(np.diff(t) > 0):
        raise MeasurementError("the step record needs rising time and one swing a sample")
    if not t[0] <= start < start + settled <= until <= t[-1]:
        raise MeasurementError("the step record does not cover the settling time")
    final = float(np.interp(start + settled, t, swing))
    if final == 0:
        raise MeasurementError("the step did not move sfo")
    grid = start + np.arange(0.0, until - start, STEP)
    response = np.interp(grid, t, swing) / final
    return response


@dataclass(frozen=True)
class Discharge:
    """Krummenacher discharge against the sfo swing dV from the rest level.

    Settled, the pair's in side carries Ikrum/2 (1 + tanh((dV - V0)/(2 n UT)))
    while the mirror holds its rest current, so the discharge is
    Ikrum/2 (tanh((dV - V0)/(2 n UT)) + tanh(V0/(2 n UT))). The rest offset V0
    is where the pair takes up the leakage, tanh(V0/(2 n UT)) = -Ileak/Ikrum
    for a matched mirror, so at full swing the discharge is (Ikrum - Ileak)/2.

    In a pulse the tail node lags: `tail` is its capacitance and `coupling`
    the part of it that goes to the sfo gate, which pulls charge through the
    in side while sfo moves. The mirror current falls by `hold` times the
    charge withheld from its diode since the pulse began.
    """

    ikrum: float
    n: float
    ut: float
    offset: float = 0.0
    tail: float = 0.0
    coupling: float = 0.0
    hold: float = 0.0

    def current(self, sfo_swing):
        width = 2.0 * self.n * self.ut
        return 0.5 * self.ikrum * (np.tanh((sfo_swing - self.offset) / width) + math.tanh(self.offset / width))

    def start(self):
        """State at rest: tail deviation, withheld charge, last swing."""
        return [0.0, 0.0, 0.0]

    def advance(self, state, swing, step):
        """Discharge after `step` seconds on which sfo moved to `swing`."""
        slope = self.n * self.ut
        in_side = 0.5 * self.ikrum * (1.0 + math.tanh(-self.offset / (2.0 * slope)))
        hold_side = self.ikrum - in_side
        tail, withheld, last = state
        if self.tail > 0:
            # semi-implicit step, so a tail much faster than the step stays stable
            a = in_side * math.exp(-tail / slope)
            b = hold_side * math.exp(-(swing + tail) / slope)
            conductance = (a + b) / slope
            tail += ((a + b - self.ikrum) * step - self.coupling * (swing - last)) / (self.tail + conductance * step)
            a = in_side * math.exp(-tail / slope)
            b = hold_side * math.exp(-(swing + tail) / slope)
        else:
            a = self.ikrum * in_side / (in_side + hold_side * math.exp(-swing / slope))
            b = self.ikrum - a
        withheld += (hold_side - b) * step
        state[:] = [tail, withheld, swing]
        return a - in_side + self.hold * withheld

    def follow(self, t, swing):
        """Discharge over a record of the sfo swing on its own time grid."""
        t = _finite(t, "time")
        swing = _finite(swing, "swing")
        if t.shape != swing.shape or t.size < 2 or np.any(np.diff(t) <= 0):
            raise MeasurementError("the swing record needs rising time and one swing a sample")
        state = self.start()
        state[2] = float(swing[0])
        steps = np.diff(t, prepend=t[0])
        return np.array([self.advance(state, float(v), float(h)) for v, h in zip(swing, steps)])


def tail_fit(static, t, swing, discharge):
    """Krummenacher parameters refined on a ramp record, tail and coupling included.

    `static` is a Discharge with the settled curve and the hold already set.
    The tail capacitance is searched on a log grid with the coupling as a
    share of it. Ikrum, n, V0, the tail and the share are then refined
    together, because the settled curve taken from the ramp still carries
    part of the tail's lag near the rest. Returns the Discharge and the rms
    misfit in amperes.
    """
    discharge = _finite(discharge, "discharge")

    def trial(ikrum, n, offset, tail, share):
        fitted = Discharge(ikrum, n, static.ut, offset, tail, share * tail, static.hold)
        return float(np.sqrt(np.mean((fitted.follow(t, swing) - discharge) ** 2))), fitted

    # search the grid of tail and share
    best = None
    for tail in np.geomspace(0.5e-15, 50e-15, 21):
        for share in np.linspace(0.0, 1.0, 11):
            misfit = trial(static.ikrum, static.n, static.offset, tail, share)[0]
            if best is None or misfit < best[0]:
                best = (misfit, tail, share)
    misfit, tail, share = best

    # refine every parameter, one at a time, with halving steps
    values = [static.ikrum, static.n, static.offset, tail, share]
    spans = [0.05, 0.05, 0.002, 0.25, 0.05]
    relative = [True, True, False, True, False]
    while spans[0] > 2e-4:
        improved = False
        for index in range(len(values)):
            for sign in (-1, 1):
                candidate = list(values)
                if relative[index]:
                    candidate[index] *= 1 + sign * spans[index]
                else:
                    candidate[index] += sign * spans[index]
                candidate[4] = min(1.0, max(0.0, candidate[4]))
                score = trial(*candidate)[0]
                if score < misfit:
                    misfit, values, improved = score, candidate, True
        if not improved:
            spans = [span * 0.5 for span in spans]
    misfit, fitted = trial(*values)
    if fitted.ikrum <= 0 or fitted.n <= 0:
        raise MeasurementError(f"Krummenacher refit gave Ikrum {fitted.ikrum:.3g} A and n {fitted.n:.3g}")
    return fitted, misfit


def krummenacher_fit(swing, discharge, ut):
    """Ikrum, n and the rest offset V0 from the discharge against the sfo swing.

    The fit is Ikrum/2 (tanh((dV - V0)/(2 n UT)) + tanh(V0/(2 n UT))), with
    Ikrum by least squares for each V0 and width on a grid that is then
    refined. Returns Ikrum in amperes, n, V0 in volts and the rms misfit in
    amperes.
    """
    swing = _finite(swing, "swing")
    discharge = _finite(discharge, "discharge")
    if swing.shape != discharge.shape or swing.size < 8:
        raise MeasurementError("the Krummenacher ramp needs at least 8 points")
    if np.ptp(swing) <= 0 or np.max(discharge) <= 0:
        raise MeasurementError("the Krummenacher ramp shows no swing or no discharge")

    def linear(offset, width):
        shape = 0.5 * (np.tanh((swing - offset) / width) + math.tanh(offset / width))
        scale = float(np.dot(shape, discharge) / np.dot(shape, shape))
        return scale, float(np.sqrt(np.mean((scale * shape - discharge) ** 2)))

    # search offset and width on a grid, then refine
    best = None
    for width in np.geomspace(0.01, 0.5, 60):
        for offset in np.linspace(-0.05, 0.05, 41):
            misfit = linear(offset, width)[1]
            if best is None or misfit < best[0]:
                best = (misfit, offset, width)
    misfit, offset, width = best
    span_offset, span_width = 0.0025, 0.1
    for _ in range(2000):
        trials = [(offset + a * span_offset, width * (1 + b * span_width)) for a in (-1, 0, 1) for b in (-1, 0, 1)]
        trial = min((linear(o, w)[1], o, w) for o, w in trials)
        if trial[0] < misfit:
            misfit, offset, width = trial
        else:
            span_offset *= 0.5
            span_width *= 0.5
            if span_width < 1e-7:
                break
    ikrum, misfit = linear(offset, width)
    if ikrum <= 0:
        raise MeasurementError(f"Krummenacher current {ikrum:.3g} A is not positive")
    return ikrum, float(width / (2.0 * ut)), float(offset), misfit


@dataclass(frozen=True)
class Comparator:
    """Trip points against the resting thr and a lag with a fixed delay for each edge.

    `trip_fall` is sfo - thr where hit rises and `trip_rise` where it falls
    (hysteresis above it). Each edge follows the input through a first-order
    lag `lag_*` and is then delayed by `delay_*`.
    """

    trip_fall: float
    trip_rise: float
    lag_rise: float
    delay_rise: float
    lag_fall: float
    delay_fall: float


def lowpass(t, u, lag):
    """First-order lag of a record on its own time grid, starting settled."""
    t = np.asarray(t, dtype=float)
    u = np.asarray(u, dtype=float)
    out = np.empty_like(u)
    out[0] = u[0]
    weights = 1.0 - np.exp(-np.diff(t) / lag)
    for index in range(1, u.size):
        out[index] = out[index - 1] + weights[index - 1] * (0.5 * (u[index] + u[index - 1]) - out[index - 1])
    return out


def first_crossing(t, v, level, rising, after=None):
    """Time of the first crossing of `level` in one direction, or None."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    if after is not None:
        index = index[t[index + 1] > after]
    if index.size == 0:
        return None
    k = index[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def delay_fit(events, trip, rising):
    """Lag and delay of one comparator edge from stepped records.

    Each event is (t, u, measured) with u = sfo - thr and `measured` the time
    of the hit edge; `rising` says whether u rises through `trip` (hit falls).
    Returns the lag, the fixed delay and the rms misfit, in seconds.
    """
    if len(events) < 3:
        raise MeasurementError(f"{len(events)} comparator steps, at least 3 are needed")

    def misfit(lag):
        crossings = []
        for t, u, measured in events:
            crossing = first_crossing(t, lowpass(t, u, lag), trip, rising)
            if crossing is None:
                return math.inf, 0.0
            crossings.append(measured - crossing)
        crossings = np.array(crossings)
        delay = float(np.mean(crossings))
        return float(np.sqrt(np.mean((crossings - delay) ** 2))), delay

    lags = np.geomspace(0.2e-9, 500e-9, 50)
    scores = [misfit(lag)[0] for lag in lags]
    best = int(np.argmin(scores))
    low, high = lags[max(best - 1, 0)], lags[min(best + 1, lags.size - 1)]
    for _ in range(30):
        middle_low = low + (high - low) / 3
        middle_high = high - (high - low) / 3
        if misfit(middle_low)[0] < misfit(middle_high)[0]:
            high = middle_high
        else:
            low = middle_low
    lag = 0.5 * (low + high)
    rms, delay = misfit(lag)
    if not math.isfinite(rms):
        raise MeasurementError("the comparator lag misses a step")
    return lag, delay, rms


@dataclass(frozen=True)
class Pulse:
    """One modelled hit: edges from the start of injection, and the crossing slope."""

    rise: float
    fall: float
    slope: float

    @property
    def tot(self):
        return self.fall - self.rise


@dataclass(frozen=True)
class Channel:
    """The channel model at one corner and range."""

    feedback: Feedback
    response: np.ndarray
    discharge: Discharge
    comparator: Comparator
    depth: float

    def swings(self, charge):
        """sfo swing at every model step after the injection, up to the longest pulse.

        The charge left on the input is the injection less the discharge so
        far. out follows it through the measured step response and the
        feedback curve, and the discharge follows sfo.
        """
        if not math.isfinite(charge) or charge <= 0:
            raise MeasurementError(f"charge {charge!r} e is not positive")
        response = self.response
        backwards = response[::-1]
        length = response.size
        tail = float(response[-1])
        steps = int(LONGEST / STEP)
        removed = np.zeros(steps)
        settled = 0.0
        state = self.discharge.start()
        for n in range(1, steps):
            seen = charge * (response[n] if n < length else tail)
            begin = max(0, n - length)
            if begin > 0:
                settled += removed[begin - 1] * tail
            recent = removed[begin:n]
            seen -= settled + float(np.dot(recent, backwards[length - recent.size:]))
            swing = float(self.feedback.sfo_swing(seen))
            removed[n] = self.discharge.advance(state, swing, STEP) * STEP / ELECTRON
            yield swing

    def record(self, charge, duration):
        """Times from the injection and the sfo swing over `duration` seconds."""
        swings = []
        for swing in self.swings(charge):
            swings.append(swing)
            if len(swings) * STEP >= duration:
                break
        return STEP * np.arange(1, len(swings) + 1), np.array(swings)

    def pulse(self, charge, trace=None):
        """Hit edges for an injected charge in electrons.

        Each comparator edge follows sfo - thr through its lag. A list given
        as `trace` receives the sfo swing at every step.
        """
        comparator = self.comparator
        keep_rise = math.exp(-STEP / comparator.lag_rise)
        keep_fall = math.exp(-STEP / comparator.lag_fall)
        u_last = lag_rise = lag_fall = self.depth
        crossing = slope = rise = None
        swing_last = 0.0

        # follow both comparator edges
        for n, swing in enumerate(self.swings(charge), start=1):
            if trace is not None:
                trace.append(swing)
            u = self.depth - swing
            middle = 0.5 * (u + u_last)
            rise_last, fall_last = lag_rise, lag_fall
            lag_rise = middle + (lag_rise - middle) * keep_rise
            lag_fall = middle + (lag_fall - middle) * keep_fall
            now = n * STEP

            # edges by interpolation inside the step
            if crossing is None and u <= comparator.trip_fall < u_last:
                crossing = now - STEP * (comparator.trip_fall - u) / (u_last - u)
                slope = (swing - swing_last) / STEP
            if rise is None:
                if lag_rise <= comparator.trip_fall < rise_last:
                    rise = now - STEP * (comparator.trip_fall - lag_rise) / (rise_last - lag_rise)
            elif fall_last < comparator.trip_rise <= lag_fall:
                fall = now - STEP * (lag_fall - comparator.trip_rise) / (lag_fall - fall_last)
                return Pulse(rise + comparator.delay_rise, fall + comparator.delay_fall, slope)
            u_last = u
            swing_last = swing
        raise MeasurementError(f"no complete pulse within {LONGEST * 1e6:.0f} us for {charge:.0f} e")


def exponential_fit(tot, lead):
    """Fit lead = a + b exp(-tot/c); returns a, b, c and the rms residual."""
    tot = _finite(tot, "ToT")
    lead = _finite(lead, "leading edge")
    if tot.shape != lead.shape or tot.size < 4:
        raise MeasurementError("the walk fit needs at least 4 points")
    if np.ptp(tot) <= 0:
        raise MeasurementError("every ToT is the same, so no walk can be fitted")

    def solve(scale):
        basis = np.column_stack((np.ones_like(tot), np.exp(-tot / scale)))
        coefficients, *_ = np.linalg.lstsq(basis, lead, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - lead) ** 2)))

    scales = np.geomspace(np.ptp(tot) * 1e-3, np.ptp(tot) * 1e2, 200)
    scores = [solve(scale)[1] for scale in scales]
    best = int(np.argmin(scores))
    low, high = scales[max(best - 1, 0)], scales[min(best + 1, scales.size - 1)]
    for _ in range(60):
        middle_low = low + (high - low) / 3
        middle_high = high - (high - low) / 3
        if solve(middle_low)[1] < solve(middle_high)[1]:
            high = middle_high
        else:
            low = middle_low
    scale = 0.5 * (low + high)
    (offset, amplitude), rms = solve(scale)
    return float(offset), float(amplitude), float(scale), rms


def rms_noise(freq, density):
    """rms of a noise density in V/sqrt(Hz) over its frequency points."""
    freq = _finite(freq, "frequency")
    density = _finite(density, "noise density")
    if freq.shape != density.shape or freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasurementError("the noise spectrum needs rising frequencies and one density each")
    power = density * density
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def _extend(x, xp, fp):
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xp, fp)
    slope = (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    beyond = fp[-1] + slope * (x - xp[-1])
    below = fp[0] + (fp[1] - fp[0]) / (xp[1] - xp[0]) * (x - xp[0])
    return np.where(x > xp[-1], beyond, np.where(x < xp[0], below, inside))


def _finite(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds a value that is not a number") from None
    if values.ndim != 1:
        raise MeasurementError(f"{name} is not a list of numbers")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values
