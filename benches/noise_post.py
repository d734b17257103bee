"""Noise bench: ENC at sfo and its parts, an estimate from .noise."""

import os
import sys

import numpy as np

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.noise import device_totals, enc_electrons, grouped_electrons
from gamutpixel.rawfile import read_ascii_raw
from gamutpixel.waveform import read_wrdata

STEP_AT = 1e-6
GROUPS = {"input": ".xcsa.xmin.", "krummenacher": ".xkrum."}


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
    summary = read_ascii_raw(os.path.join(run, "noise_total.txt"))
    names = list(summary)
    parts = grouped_electrons(device_totals(names, [summary[name][0] for name in names]), GROUPS, gain)

    print(f"enc_e = {enc:.2f}")
    print(f"gain_uv_per_e = {1e6 * gain:.4f}")
    for name, electrons in parts.items():
        print(f"enc_{name}_e = {electrons:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
