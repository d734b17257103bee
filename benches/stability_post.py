"""Stability bench: the least phase margin over the four cases."""

import os
import sys

from gamutpixel.errors import MeasurementError
from gamutpixel.worst import worst

CASES = ("fine_above", "fine_below", "coarse_above", "coarse_below")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    margins = {}
    with open(os.path.join(run, "margins.txt")) as handle:
        for line in handle:
            name, value = line.split()
            margins[name] = float(value)
    if sorted(margins) != sorted(CASES):
        raise MeasurementError(f"margins for {sorted(margins)}, expected {sorted(CASES)}")

    least, case = worst(margins, "min")
    for name in CASES:
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    print(f"least margin in the {case.replace('_', ' ')} case")
    print(f"phase_margin_deg = {least:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
