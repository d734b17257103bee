"""Function bench: count pulses and check the baseline."""

import os
import sys

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.tot import crossing, pulses
from gamutpixel.waveform import read_wrdata

SMALL_AT = 2e-6
LARGE_AT = 6e-6
BASELINE_TOLERANCE = 2e-3


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(run, "function.txt"))
    t = wave["time"]
    hit = wave["v(xdut.hit)"]
    sfo = wave["v(xdut.xchannel.sfo)"]
    top = wave["v(xdut.inj)"]
    bottom = wave["v(xdut.in)"]
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    end = t[-1]

    # sort the pulses into the two windows
    found = pulses(t, hit, vdd / 2)
    small = [p for p in found if SMALL_AT <= p[0] < LARGE_AT]
    large = [p for p in found if p[0] >= LARGE_AT]
    errors = 0
    if hit[0] > vdd / 2 or hit[-1] > vdd / 2:
        print("hit is high at the start or end of the record")
        errors += 1
    if small:
        print(f"0.3 ke fired {len(small)} pulse(s)")
        errors += 1
    if len(large) != 1:
        print(f"10 ke gave {len(large)} pulses, not one")
        errors += 1

    # 10 to 90 % rise of out for 0.3 ke, below the knee
    out = wave["v(xdut.xchannel.out)"]
    window = (t > SMALL_AT) & (t < SMALL_AT + 1e-6)
    rest = out[t < SMALL_AT][-1]
    depth = rest - out[window].min()
    low = crossing(t, out, rest - 0.1 * depth, "fall", after=SMALL_AT)
    high = crossing(t, out, rest - 0.9 * depth, "fall", after=SMALL_AT)

    # compare the baseline before and after the hit
    before = sfo[t < SMALL_AT][-1]
    after = sfo[-1]
    if abs(after - before) > BASELINE_TOLERANCE:
        print(f"baseline moved {1e3 * (after - before):.2f} mV")
        errors += 1

    print(f"errors = {errors}")
    print(f"q_small_e = {step_electrons(cinj, t, top, bottom, SMALL_AT - 1e-8, LARGE_AT - 1e-8):.1f}")
    print(f"q_large_e = {step_electrons(cinj, t, top, bottom, LARGE_AT - 1e-8, end):.1f}")
    print(f"baseline_return_mv = {1e3 * (after - before):.3f}")
    print(f"sfo_baseline_v = {before:.4f}")
    print(f"rise_ns = {1e9 * (high - low):.1f}")
    if len(large) == 1:
        rise, fall = large[0]
        print(f"hit_time_ns = {1e9 * (rise - LARGE_AT):.2f}")
        print(f"tot_10ke_us = {1e6 * (fall - rise):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
