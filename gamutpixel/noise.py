"""Equivalent noise charge."""

import math

import numpy as np

from gamutpixel.errors import NoiseError

ELEMENTARY_CHARGE = 1.602176634e-19


def enc_electrons(freq, density, gain_v_per_e):
    """ENC in electrons from an output noise density.

    `density` is in V/sqrt(Hz), as ngspice writes `onoise_spectrum`. Its
    square is integrated over `freq` by the trapezoid rule on the points
    given, and the rms output voltage is divided by the charge gain in V
    per electron (a gain in V/C times ELEMENTARY_CHARGE). The sign of the
    gain is ignored, so an inverting stage can pass its gain as measured.
    """
    freq = _frequency(freq)
    gain = _gain(gain_v_per_e)
    return _rms(freq, _density(freq, density, "density")) / gain


def contributions(freq, spectra, gain_v_per_e):
    """ENC in electrons of each named partial spectrum, and their total.

    Each spectrum is in V/sqrt(Hz). Returns a dict of electrons by name and
    the quadrature sum of all of them.
    """
    freq = _frequency(freq)
    gain = _gain(gain_v_per_e)
    if not spectra:
        raise NoiseError("no partial spectra given")

    # Integrate each spectrum
    each = {}
    for name, density in spectra.items():
        each[name] = _rms(freq, _density(freq, density, name)) / gain

    # Add in quadrature
    total = math.sqrt(sum(value * value for value in each.values()))
    return each, total


def device_spectra(spectra, prefix="onoise_", total="onoise_spectrum"):
    """Noise density of each device from an ngspice noise spectrum plot.

    ngspice writes a device under `onoise_<kind>.<path>` and each of its
    noise sources under the same name with a suffix such as `_idid`. Source
    names can repeat within a device (the kit's MOS model has two
    `_flicker` sources), so only the device lines are kept: the names that
    extend no other name. Their squares add up to the total density.
    """
    names = [name for name in spectra if name.startswith(prefix) and name != total]
    if not names:
        raise NoiseError(f"no noise density starts with {prefix}")
    devices = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        density = np.asarray(spectra[name], dtype=float)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise NoiseError(f"{name} holds a negative or non-finite density")
        devices[name[len(prefix):]] = density
    return devices


def grouped_spectra(devices, groups):
    """Noise density of groups of devices, with the others in 'rest'.

    `devices` maps a device to its density in V/sqrt(Hz) and `groups` maps
    a group name to a text that the device names contain. A device matching
    two groups is an error, because it would count twice.
    """
    if not devices:
        raise NoiseError("no device spectra to group")
    shape = np.asarray(next(iter(devices.values()))).shape
    power = {name: np.zeros(shape) for name in groups}
    power["rest"] = np.zeros(shape)
    for device, density in devices.items():
        density = np.asarray(density, dtype=float)
        if density.shape != shape:
            raise NoiseError(f"{device} has shape {density.shape}, expected {shape}")
        matches = [name for name, text in groups.items() if text in device]
        if len(matches) > 1:
            raise NoiseError(f"{device} matches groups {matches}")
        power[matches[0] if matches else "rest"] += density * density
    return {name: np.sqrt(value) for name, value in power.items()}


def _rms(freq, density):
    power = density * density
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def _frequency(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise NoiseError(f"frequency needs at least 2 points, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)):
        raise NoiseError("frequency holds NaN or infinite values")
    if freq[0] < 0:
        raise NoiseError(f"frequency {freq[0]:.6g} Hz is negative")
    if not np.all(np.diff(freq) > 0):
        bad = int(np.argmax(np.diff(freq) <= 0))
        raise NoiseError(f"frequency does not increase at point {bad + 1} ({freq[bad + 1]:.6g} Hz)")
    return freq


def _density(freq, density, name):
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape:
        raise NoiseError(f"{name} has shape {density.shape}, frequency has {freq.shape}")
    if not np.all(np.isfinite(density)):
        raise NoiseError(f"{name} holds NaN or infinite values")
    if np.any(density < 0):
        raise NoiseError(f"{name} is negative at {freq[np.argmax(density < 0)]:.6g} Hz")
    return density


def _gain(gain):
    gain = float(gain)
    if not math.isfinite(gain) or gain == 0:
        raise NoiseError(f"charge gain {gain:.6g} V/e is zero or not finite")
    return abs(gain)
