"""Recovery bench: baseline overshoot and the ToT of the next hit."""

import math
import os
import sys

import numpy as np

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.tot import single_pulse
from gamutpixel.waveform import read_wrdata

FIRST_AT = 2e-6
WINDOW = 10e-6


def read_time(path):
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
    if not math.isfinite(value) or not FIRST_AT < value < 1e-4:
        raise MeasurementError(f"{path}: {value!r} s is not a plausible time for the second hit")
    return value


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))
    second_at = read_time(os.path.join(run, "second_at.txt"))
    sfo_name = "v(xdut.xchannel.sfo)"

    # full-scale pulse, then the second hit
    pair = read_wrdata(os.path.join(run, "recovery_pair.txt"))
    t = pair["time"]
    hit = pair["v(xdut.hit)"]
    sfo = pair[sfo_name]
    full_rise, full_fall = single_pulse(t, hit, vdd / 2, after=FIRST_AT - 1e-8, before=second_at - 1e-8)
    second_rise, second_fall = single_pulse(t, hit, vdd / 2, after=second_at - 1e-8)
    q_full = step_electrons(cinj, t, pair["v(xdut.inj)"], pair["v(xdut.in)"], FIRST_AT - 1e-8, second_at - 1e-8)
    q_second = step_electrons(cinj, t, pair["v(xdut.inj)"], pair["v(xdut.in)"], second_at - 1e-8, t[-1])
    print(f"full scale {q_full:.1f} e: ToT {1e6 * (full_fall - full_rise):.4f} us, ends {1e6 * full_fall:.4f} us")

    # largest excursion above the rest within the window after the pulse
    rest = float(np.interp(FIRST_AT, t, sfo))
    window_end = min(full_fall + WINDOW, second_at)
    window = (t >= full_fall) & (t <= window_end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"{np.count_nonzero(window)} samples after the pulse, too few to find the overshoot")
    overshoot = float(np.max(sfo[window])) - rest
    peak_at = float(t[window][np.argmax(sfo[window])])
    residual = float(np.interp(second_at, t, sfo)) - rest
    print(f"sfo rest {rest:.4f} V, peak {1e3 * overshoot:+.3f} mV at {1e6 * (peak_at - full_fall):.2f} us after the pulse")

    # lone 10 ke hit at the same time
    lone = read_wrdata(os.path.join(run, "recovery_lone.txt"))
    lone_rise, lone_fall = single_pulse(lone["time"], lone["v(xdut.hit)"], vdd / 2, after=FIRST_AT - 1e-8)
    if lone_rise < second_at - 1e-8:
        raise MeasurementError(f"the lone hit rises at {lone_rise:.6g} s, before its step at {second_at:.6g} s")
    q_lone = step_electrons(
        cinj, lone["time"], lone["v(xdut.inj)"], lone["v(xdut.in)"], second_at - 1e-8, lone["time"][-1]
    )
    tot_second = second_fall - second_rise
    tot_lone = lone_fall - lone_rise
    print(f"10 ke after the pulse {q_second:.1f} e: ToT {1e6 * tot_second:.4f} us")
    print(f"10 ke alone {q_lone:.1f} e: ToT {1e6 * tot_lone:.4f} us")

    print(f"overshoot_mv = {1e3 * overshoot:.3f}")
    print(f"residual_mv = {1e3 * residual:.3f}")
    print(f"tot_change_pct = {100 * (tot_second / tot_lone - 1):.3f}")
    print(f"gap_us = {1e6 * (second_at - full_fall):.3f}")
    print(f"q_full_e = {q_full:.1f}")
    print(f"q_second_e = {q_second:.1f}")
    print(f"q_lone_e = {q_lone:.1f}")
    print(f"tot_full_us = {1e6 * (full_fall - full_rise):.4f}")
    print(f"tot_lone_us = {1e6 * tot_lone:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
