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


# blocks of the channel and the noise group of each
BLOCK_GROUPS = {
    "krum": "krummenacher",
    "bias": "bias",
    "tdac": "threshold",
    "comp": "comparator",
    "csa": "rest",
    "agfb": "rest",
    "follower": "rest",
}


def flat_groups(netlist, subckt="channel"):
    """Noise group of every device of a flat extraction, by its nets.

    The extraction names devices X0, X1 and so on, but keeps each block's inner nets
    as BLOCK_NET. A device goes to the block whose inner nets it touches. The input
    device, the CSA sink filter and sink reference, and the few devices that touch
    only channel nets are told apart by their terminals.
    """
    lines = _subckt_lines(netlist, subckt)
    groups = {}
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            # wire capacitances and the ties that signoff adds on floating nets
            groups[tokens[0].lower()] = "rest"
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise NoiseError(f"device line without nets: {line}")
        nets, model = [net.lower() for net in plain[:-1]], plain[-1].lower()
        groups[tokens[0].lower()] = _device_group(nets, model)
    if not groups:
        raise NoiseError(f"no device in subckt {subckt}")
    return groups


def _subckt_lines(netlist, subckt):
    body, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            if words[0].startswith("+"):
                if not body:
                    raise NoiseError("continuation line before any device")
                body[-1] += " " + line.lstrip("+ ")
            else:
                body.append(line)
    raise NoiseError(f"no complete subckt {subckt} in the netlist")


def _device_group(nets, model):
    blocks = {net.split("_", 1)[0][1:] for net in nets
              if net.startswith("x") and net.split("_", 1)[0][1:] in BLOCK_GROUPS and "_" in net}
    mos = model.startswith("sg13_lv_") and len(nets) == 4
    drain, gate = (nets[0], nets[1]) if mos else (None, None)

    # tell the parts of the CSA apart
    if mos and model.endswith("pmos") and gate == "in":
        return "input"
    if mos and model.endswith("pmos") and gate == "vss" and any(
            net.startswith("xcsa_r") or net == "xcsa_sinkgate" for net in nets):
        return "sink_filter"
    if mos and model.endswith("nmos") and drain == gate == "ib_csa":
        return "sink_reference"

    # the block of the inner nets
    if len(blocks) == 1:
        return BLOCK_GROUPS[blocks.pop()]
    if len(blocks) > 1:
        raise NoiseError(f"a device touches the inner nets of {sorted(blocks)}")

    # only channel nets: the resistors are the DAC's, gate capacitors sit on bias levels,
    # and mirror copies go with the block of their bias current
    if model.startswith("rhigh") or model.startswith("rppd"):
        return "threshold"
    if model == "cap_cmim" and "thr" in nets:
        return "threshold"
    if mos and drain == gate and drain in BIAS_LEVELS:
        return "bias"
    if mos and nets[0] == nets[2] and any(net in BIAS_LEVELS for net in nets):
        return "bias"
    if mos and gate in GATE_GROUPS:
        return GATE_GROUPS[gate]
    return "rest"


# levels that the bias block makes and filters
BIAS_LEVELS = ("vbp", "vcasp", "vcasn", "vref", "vknee")

# gates of mirror copies outside any block's inner nets
GATE_GROUPS = {
    "iref": "bias",
    "vref": "threshold",
    "ib_krum": "krummenacher",
    "ib_tdac": "threshold",
    "ib_comp": "comparator",
}


def extracted_spectra(devices, groups, scope=".xchannel."):
    """Device spectra of a flat extraction, renamed to carry their noise group.

    A device under `scope` is looked up by its element name in `groups` (from
    flat_groups) and gets the group's text; a device missing there is an error.
    Devices outside the scope keep their names.
    """
    renamed = {}
    for name, density in devices.items():
        if scope not in name:
            renamed[name] = density
            continue
        element = name.split(scope, 1)[1].split(".", 1)[0]
        if element not in groups:
            raise NoiseError(f"{name} is not a device of the extracted netlist")
        renamed[f"{name}@{groups[element]}"] = density
    return renamed
