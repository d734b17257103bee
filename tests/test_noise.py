"""ENC tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from gamutpixel.errors import NoiseError
from gamutpixel import noise
from gamutpixel.noise import ELEMENTARY_CHARGE, contributions, enc_electrons

CASES = Path(__file__).parent / "cases"

F_LOW = 1e3
F_HIGH = 1e6
FREQ = np.logspace(3, 6, 61)
GAIN = 1e-6


# White noise

def test_white_noise_over_band():
    # 20 nV/sqrt(Hz) over 999 kHz is 20e-9 x 999.5 = 19.99 uV rms, and
    # 1 uV per electron makes it 19.99 electrons.
    density = np.full(FREQ.size, 20e-9)
    expected = math.sqrt(20e-9**2 * (F_HIGH - F_LOW)) / GAIN
    assert enc_electrons(FREQ, density, GAIN) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(19.99, rel=1e-3)


def test_doubled_gain_halves_enc():
    density = np.full(FREQ.size, 20e-9)
    single = enc_electrons(FREQ, density, GAIN)
    assert enc_electrons(FREQ, density, 2 * GAIN) == pytest.approx(single / 2, rel=1e-12)


def test_inverting_gain_gives_same_enc():
    density = np.full(FREQ.size, 20e-9)
    assert enc_electrons(FREQ, density, -GAIN) == pytest.approx(enc_electrons(FREQ, density, GAIN), rel=1e-12)


def test_gain_from_volts_per_coulomb():
    # 50 mV/fC is 50e-3 / 1e-15 V/C, or 8.0109e-6 V per electron
    gain = 50e-3 / 1e-15 * ELEMENTARY_CHARGE
    assert gain == pytest.approx(8.0109e-6, rel=1e-4)
    density = np.full(FREQ.size, 20e-9)
    assert enc_electrons(FREQ, density, gain) == pytest.approx(19.99 / 8.0109, rel=1e-3)


# Flicker noise

def test_flicker_noise_over_band():
    # K^2 / f integrates to K^2 ln(f2 / f1), with K = 1 uV
    freq = np.logspace(3, 6, 2001)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(1e3)) / GAIN
    assert enc_electrons(freq, density, GAIN) == pytest.approx(expected, rel=1e-4)


# Contributions

def test_contributions_add_in_quadrature():
    # 3 and 4 nV/sqrt(Hz) over the same band add to 5 nV/sqrt(Hz)
    spectra = {
        "xcsa.xm1": np.full(FREQ.size, 3e-9),
        "xcsa.xm2": np.full(FREQ.size, 4e-9),
    }
    each, total = contributions(FREQ, spectra, GAIN)
    band = math.sqrt(F_HIGH - F_LOW)
    assert each["xcsa.xm1"] == pytest.approx(3e-9 * band / GAIN, rel=1e-9)
    assert each["xcsa.xm2"] == pytest.approx(4e-9 * band / GAIN, rel=1e-9)
    assert total == pytest.approx(5e-9 * band / GAIN, rel=1e-9)
    assert total == pytest.approx(enc_electrons(FREQ, np.full(FREQ.size, 5e-9), GAIN), rel=1e-9)


def test_no_contributions_raise():
    with pytest.raises(NoiseError, match="no partial"):
        contributions(FREQ, {}, GAIN)


# Input checks

@pytest.mark.parametrize(
    "freq, density, gain, match",
    [
        ([-1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9], GAIN, "negative"),
        ([1.0, 3.0, 2.0], [1e-9, 1e-9, 1e-9], GAIN, "does not increase"),
        ([1.0, 2.0, 2.0], [1e-9, 1e-9, 1e-9], GAIN, "does not increase"),
        ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9], GAIN, "negative"),
        ([1.0, 2.0, 3.0], [1e-9, math.nan, 1e-9], GAIN, "NaN"),
        ([1.0, 2.0, 3.0], [1e-9, 1e-9], GAIN, "shape"),
        ([1.0], [1e-9], GAIN, "at least 2"),
        ([1.0, 2.0, 3.0], [1e-9, 1e-9, 1e-9], 0.0, "zero"),
    ],
)
def test_bad_spectrum_raises(freq, density, gain, match):
    with pytest.raises(NoiseError, match=match):
        enc_electrons(freq, density, gain)


def test_bad_partial_spectrum_is_named():
    spectra = {"xcsa.xm1": [1e-9, 1e-9, 1e-9], "xcsa.xm2": [1e-9, -1e-9, 1e-9]}
    with pytest.raises(NoiseError, match="xcsa.xm2 is negative"):
        contributions([1.0, 2.0, 3.0], spectra, GAIN)


def test_device_spectra_keep_device_lines():
    # the two flicker sources share a name; the device line holds both
    spectra = {
        "frequency": [1.0, 2.0],
        "onoise_spectrum": [5.0, 5.0],
        "onoise_n.x1.m1": [5.0, 4.0],
        "onoise_n.x1.m1_flicker": [3.0, 0.0],
        "onoise_n.x1.m1_idid": [4.0, 4.0],
        "onoise_r.x2": [1.0, 1.0],
        "inoise_spectrum": [9.0, 9.0],
    }
    devices = noise.device_spectra(spectra)
    assert sorted(devices) == ["n.x1.m1", "r.x2"]
    assert list(devices["n.x1.m1"]) == [5.0, 4.0]


def test_device_spectra_reject_negative_and_missing():
    with pytest.raises(NoiseError):
        noise.device_spectra({"onoise_n.a": [-1.0, 1.0]})
    with pytest.raises(NoiseError):
        noise.device_spectra({"onoise_n.a": [float("nan"), 1.0]})
    with pytest.raises(NoiseError):
        noise.device_spectra({"inoise_n.a": [1.0, 1.0], "onoise_spectrum": [1.0, 1.0]})


def test_grouped_spectra_in_quadrature():
    # 3 and 4 nV/sqrt(Hz) in one group give 5; the unmatched device is the rest
    devices = {
        "n.xcsa.xmin.m": np.array([3e-9, 3e-9]),
        "n.xcsa.xmin.dup": np.array([4e-9, 4e-9]),
        "n.xkrum.xma": np.array([2e-9, 1e-9]),
        "n.xbias.xmref": np.array([6e-9, 6e-9]),
    }
    result = noise.grouped_spectra(devices, {"input": ".xmin.", "krum": ".xkrum."})
    assert list(result["input"]) == pytest.approx([5e-9, 5e-9])
    assert list(result["krum"]) == pytest.approx([2e-9, 1e-9])
    assert list(result["rest"]) == pytest.approx([6e-9, 6e-9])


def test_grouped_spectra_reject_double_match_and_shape():
    with pytest.raises(NoiseError):
        noise.grouped_spectra({"n.xkrum.xmin": np.ones(2)}, {"input": ".xmin", "krum": ".xkrum."})
    with pytest.raises(NoiseError):
        noise.grouped_spectra({"n.a": np.ones(2), "n.b": np.ones(3)}, {"a": "n.a"})


def test_flat_groups_by_nets():
    print("flat extraction: each device to its noise group")
    groups = noise.flat_groups((CASES / "flat_channel.spice").read_text())
    assert groups["x0"] == "input"
    assert groups["x1"] == "sink_filter"
    assert groups["x2"] == "sink_reference"
    assert groups["x3"] == "krummenacher"
    assert groups["x4"] == "krummenacher"
    assert groups["x5"] == "threshold"
    assert groups["x6"] == "threshold"
    assert groups["x7"] == "bias"
    assert groups["x8"] == "rest"
    assert groups["x9"] == "comparator"
    assert groups["cw0"] == "rest" and groups["rfloat0"] == "rest"


def test_flat_groups_reject_missing_subckt_and_mixed_blocks():
    print("flat extraction: no channel, or a device across two blocks, must fail")
    with pytest.raises(NoiseError):
        noise.flat_groups(".subckt other a b\nX0 a b a a sg13_lv_nmos\n.ends\n")
    with pytest.raises(NoiseError):
        noise.flat_groups(".subckt channel a b\nX0 xcsa_fold xkrum_tail a a sg13_lv_nmos\n.ends\n")
    with pytest.raises(NoiseError):
        noise.flat_groups(".subckt channel a b\nX0 a b a a sg13_lv_nmos\n")


def test_extracted_spectra_rename_and_reject_unknown():
    print("flat extraction: spectra renamed with their group, unknown devices fail")
    devices = {"n.xdut.xchannel.x3.nsg13_lv_nmos": np.ones(2), "r.xdut.rshot": 2 * np.ones(2)}
    renamed = noise.extracted_spectra(devices, {"x3": "krummenacher"})
    assert set(renamed) == {"n.xdut.xchannel.x3.nsg13_lv_nmos@krummenacher", "r.xdut.rshot"}
    with pytest.raises(NoiseError):
        noise.extracted_spectra(devices, {"x4": "bias"})
