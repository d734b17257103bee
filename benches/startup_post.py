"""Start-up bench: time for the baseline to settle after the supply ramp."""

import os
import sys

from gamutpixel.tot import pulses, settle_time
from gamutpixel.waveform import read_wrdata

TOLERANCE = 1e-3


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wrdata(os.path.join(run, "startup.txt"))
    t = wave["time"]
    sfo = wave["v(xdut.xchannel.sfo)"]

    # settle into 1 mV of the operating point
    with open(os.path.join(run, "settled.txt")) as handle:
        settled = float(handle.read().split()[0])
    settle = settle_time(t, sfo, settled, TOLERANCE)

    # count hits after the settling time
    late = [p for p in pulses(t, wave["v(xdut.hit)"], vdd / 2) if p[0] > settle]
    print(f"baseline {settled:.4f} V, final {sfo[-1]:.4f} V, {len(late)} hits after settling")
    print(f"settle_us = {1e6 * settle:.2f}")
    print(f"late_hits = {len(late)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
