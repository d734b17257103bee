"""ToT transfer: INL, reversals and ToT at full scale."""

import os
import sys

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.linearity import inl_percent, reversals
from gamutpixel.tot import single_pulse
from gamutpixel.waveform import read_wrdata

STEP_AT = 1e-6
LEAST_POINTS = 17


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    charges, tots, leads = [], [], []
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))

    # measure every charge, as many as the deck wrote
    points = 0
    while os.path.exists(os.path.join(run, f"tot_{points}.txt")):
        points += 1
    if points < LEAST_POINTS:
        raise MeasurementError(f"{points} ToT records, expected at least {LEAST_POINTS}")
    for index in range(points):
        wave = read_wrdata(os.path.join(run, f"tot_{index}.txt"))
        t = wave["time"]
        charge = step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], STEP_AT - 1e-8, t[-1])
        rise, fall = single_pulse(t, wave["v(xdut.hit)"], vdd / 2, after=STEP_AT - 1e-8)
        charges.append(charge)
        tots.append(fall - rise)
        leads.append(rise - STEP_AT)
        print(f"charge {charge:9.1f} e: ToT {1e6 * (fall - rise):.4f} us, leading edge {1e9 * (rise - STEP_AT):.2f} ns")

    # transfer figures, from 2 ke to full scale
    print(f"inl_pct = {inl_percent(charges, tots):.3f}")
    print(f"reversals = {reversals(charges, tots)}")
    print(f"tot_full_scale_us = {1e6 * tots[-1]:.4f}")
    print(f"q_full_scale_e = {charges[-1]:.1f}")
    print(f"tot_10ke_us = {1e6 * tots[charges.index(min(charges, key=lambda q: abs(q - 1e4)))]:.4f}")
    if abs(charges[-1] - 1e5) < 5e3:
        print(f"tot_100ke_us = {1e6 * tots[-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
