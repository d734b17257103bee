"""Function with noise: exactly one pulse for each 10 ke hit, none from the noise alone."""

import os
import sys

import numpy as np

from gamutpixel.tot import pulses
from gamutpixel.waveform import read_wrdata

SETTLED = 1e-6
STEPS_AT = [4e-6 * (index + 1) for index in range(8)]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(os.path.join(run, "function_noise.txt"))
    t = wave["time"]
    sfo = wave["v(xdut.xchannel.sfo)"]

    # noise at sfo before the step
    quiet = (t > SETTLED) & (t < STEPS_AT[0])
    noise = np.sqrt(np.mean((sfo[quiet] - np.mean(sfo[quiet])) ** 2))

    # pulses before the first step and after each step
    found = pulses(t, wave["v(xdut.hit)"], vdd / 2)
    errors = 0
    early = [p for p in found if p[0] < STEPS_AT[0]]
    if early:
        print(f"noise alone fired {len(early)} pulse(s)")
        errors += 1
    ends = STEPS_AT[1:] + [t[-1]]
    for start, end in zip(STEPS_AT, ends):
        count = len([p for p in found if start <= p[0] < end])
        if count != 1:
            print(f"the hit at {1e6 * start:.0f} us gave {count} pulses, not one")
            errors += 1
    print(f"errors = {errors}")
    print(f"noise_rms_mv = {1e3 * noise:.3f}")
    print(f"pulses = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
