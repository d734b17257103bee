"""Noise bench: ENC at the comparator input and its parts, an estimate from .noise."""

import math
import os
import re
import sys

import numpy as np

from gamutpixel.charge import read_capacitance, step_electrons
from gamutpixel.errors import NoiseError
from gamutpixel.noise import (contributions, device_spectra, enc_electrons, extracted_spectra, flat_groups,
                              grouped_spectra)
from gamutpixel.rawfile import read_ascii_raw
from gamutpixel.waveform import read_wrdata

STEP_AT = 1e-6
FLAT_AT = 1e4
GROUPS = {
    "input": ".xcsa.xmin.",
    "krummenacher": ".xkrum.",
    "bias": ".xbias.",
    "sink_reference": ".xcsa.xmsd.",
    "sink_filter": ".xcsa.xmr",
    "threshold": ".xtdac.",
    "comparator": ".xcomp.",
    "leakage": "rshot",
}

# the same groups on a flat extraction, whose devices are renamed with their group
EXTRACTED_GROUPS = {name: "rshot" if name == "leakage" else f"@{name}" for name in GROUPS}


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

    # sfo minus thr, in parts
    channel = read_ascii_raw(os.path.join(run, "noise_channel.txt"))
    freq = channel["frequency"]
    line = enc_electrons(freq, channel["onoise_spectrum"], gain)
    devices = device_spectra(channel)
    netlist = open(os.path.join(run, "cells.spice")).read()
    if re.search(r"^\* channel, extracted", netlist, re.MULTILINE):
        print("devices grouped by their nets in the flat extraction of the channel")
        groups = flat_groups(netlist)
        grouped = grouped_spectra(extracted_spectra(devices, groups), EXTRACTED_GROUPS)
    else:
        grouped = grouped_spectra(devices, GROUPS)
    parts, summed = contributions(freq, grouped, gain)
    if not math.isclose(summed, line, rel_tol=1e-3):
        raise NoiseError(f"device parts add up to {summed:.2f} e, the total is {line:.2f} e")

    # comparator's own devices at its first stage, over its flat gain
    copy = read_ascii_raw(os.path.join(run, "noise_comparator.txt"))
    cfreq = copy["frequency"]
    stage_gain = float(np.interp(FLAT_AT, cfreq, copy["onoise_spectrum"] / copy["inoise_spectrum"]))
    own = {name: density for name, density in device_spectra(copy).items() if ".xcref." in name}
    if not own:
        raise NoiseError("no device of the comparator copy in its noise spectrum")
    power = sum(density * density for density in own.values())
    comparator = enc_electrons(cfreq, np.sqrt(power), gain * stage_gain)

    # add the comparator in quadrature
    enc = math.sqrt(line ** 2 + comparator ** 2)
    parts["comparator"] = math.sqrt(parts["comparator"] ** 2 + comparator ** 2)
    print(f"comparator first-stage gain {stage_gain:.2f} at {FLAT_AT:.0f} Hz")
    print(f"enc_e = {enc:.2f}")
    print(f"enc_line_e = {line:.2f}")
    print(f"gain_uv_per_e = {1e6 * gain:.4f}")
    for name, electrons in parts.items():
        print(f"enc_{name}_e = {electrons:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
