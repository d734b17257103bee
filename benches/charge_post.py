"""Charge transfer: gain below the knee and out at 100 ke."""

import os
import sys
from pathlib import Path

import numpy as np

from gamutpixel.charge import ELECTRON, read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.waveform import read_wrdata

STEPS_AT = np.arange(1, 9) * 1e-6
SETTLE = 0.3e-6
DRIFT = 0.2e-6
INJECTION_UM = 3.6
CJSW = 40e-18


def feedback_side_um(path="circuits/csa.spice"):
    """Side of the square feedback capacitor, read from the amplifier's netlist."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "xcf" and "cap_cmim" in fields:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            if sizes.get("w") != sizes.get("l") or not sizes.get("w", "").endswith("u"):
                raise MeasurementError(f"{path}: xcf is not a square given in um: {line}")
            return float(sizes["w"][:-1])
    raise MeasurementError(f"{path}: no cap_cmim named xcf")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wrdata(os.path.join(run, "charge.txt"))
    t = wave["time"]
    out = wave["v(out)"]
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))

    # feedback capacitor of the corner, scaled from the injection capacitor; the kit
    # takes both in um, area in F/um2 and the edge in F/um
    carea = (cinj - CJSW * 4 * INJECTION_UM) / INJECTION_UM ** 2
    side = feedback_side_um()
    feedback = carea * side ** 2 + CJSW * 4 * side
    ideal = ELECTRON / feedback

    # out against the charge after each step; the drift of the last 0.2 us before a
    # step is carried forward and taken off, because with the Krummenacher off the
    # input still sees junction leakage, tens of pA at 70 C
    before = STEPS_AT[0] - 1e-8
    print(f"Cf {1e15 * feedback:.3f} fF, 1/Cf {1e6 * ideal:.2f} uV/e")
    curve = []
    drop = 0.0
    for start in STEPS_AT:
        charge = step_electrons(cinj, t, wave["v(inj)"], wave["v(in)"], before, start + SETTLE)
        level = np.interp(start - 1e-8, t, out)
        slope = (level - np.interp(start - 1e-8 - DRIFT, t, out)) / DRIFT
        drop += level + slope * SETTLE - np.interp(start + SETTLE, t, out)
        curve.append((charge, drop))
        print(f"{charge:9.0f} e: out {1e3 * drop:8.2f} mV below the baseline, {1e6 * drop / charge:6.2f} uV/e")

    # gain below the knee and the swing at 100 ke
    charge_2ke, drop_2ke = curve[2]
    print(f"gain_2ke_uv_per_e = {1e6 * drop_2ke / charge_2ke:.3f}")
    print(f"gain_error_pct = {100 * (drop_2ke / charge_2ke / ideal - 1):.2f}")
    print(f"out_100ke_v = {np.interp(STEPS_AT[-1] + SETTLE, t, out):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
