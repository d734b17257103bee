"""Noise bench: ENC at sfo and its parts, an estimate from .noise."""

import os
import sys

import numpy as np

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError
from gamutpixel.noise import device_totals, enc_electrons, grouped_electrons
from gamutpixel.waveform import read_wrdata

STEP_AT = 1e-6
GROUPS = {"input": ".xcsa.xmin.", "krummenacher": ".xkrum."}


def read_summary(path):
    """Names and values of the one-row table that wrdata writes for noise2."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: expected a header and one row of equal length")
    return lines[0], [float(value) for value in lines[1]]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")

    # pulse height per electron at sfo
    wave = read_wrdata(os.path.join(run, "noise_gain.txt"))
    t = wave["time"]
    sfo = wave["v(xdut.xchannel.sfo)"]
    cinj = read_capacitance(os.path.join(run, "cinj.txt"))
    charge = step_electrons(cinj, t, wave["v(xdut.inj)"], wave["v(xdut.in)"], STEP_AT - 1e-8, t[-1])
    height = sfo[t < STEP_AT][-1] - np.min(sfo[t >= STEP_AT])
    gain = height / charge
    print(f"charge {charge:.1f} e, pulse height {1e3 * height:.3f} mV, {1e6 * gain:.3f} uV/e")

    # total from the spectrum
    spectrum = read_wrdata(os.path.join(run, "noise_spectrum.txt"), scale_name="frequency")
    enc = enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], gain)

    # parts from the summary
    names, values = read_summary(os.path.join(run, "noise_total.txt"))
    parts = grouped_electrons(device_totals(names, values), GROUPS, gain)

    print(f"enc_e = {enc:.2f}")
    print(f"gain_uv_per_e = {1e6 * gain:.4f}")
    for name, electrons in parts.items():
        print(f"enc_{name}_e = {electrons:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
