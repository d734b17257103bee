"""ENC tests."""

import math

import numpy as np
import pytest

from gamutpixel.errors import NoiseError
from gamutpixel import noise
from gamutpixel.noise import ELEMENTARY_CHARGE, contributions, enc_electrons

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


def test_device_totals_keep_sources_and_drop_repeats():
    names = [
        "onoise_total",
        "onoise_total_n.x1.m1",
        "onoise_total_n.x1.m1_flicker",
        "onoise_total_n.x1.m1_flicker",
        "onoise_total_n.x1.m1_idid",
        "onoise_total_r.x2_thermal",
        "inoise_total_n.x1.m1",
    ]
    values = [5.0, 30.0, 2.0, 2.0, 3.0, 4.0, 9.0]
    totals = noise.device_totals(names, values)
    assert totals == {"n.x1.m1_flicker": 2.0, "n.x1.m1_idid": 3.0, "r.x2_thermal": 4.0}


def test_device_totals_reject_negative_and_missing():
    with pytest.raises(NoiseError):
        noise.device_totals(["onoise_total_n.a"], [-1.0])
    with pytest.raises(NoiseError):
        noise.device_totals(["inoise_total_n.a"], [1.0])
    with pytest.raises(NoiseError):
        noise.device_totals(["onoise_total_n.a"], [1.0, 2.0])


def test_grouped_electrons_in_quadrature():
    # 3 and 4 uV in one group give 5 uV; at 2 uV/e that is 2.5 e
    totals = {"n.xcsa.xmin.m": 3e-6, "n.xcsa.xmin.dup": 4e-6, "n.xkrum.xma": 2e-6, "n.xbias.xmref": 6e-6}
    result = noise.grouped_electrons(totals, {"input": ".xmin.", "krum": ".xkrum."}, 2e-6)
    assert result["input"] == pytest.approx(2.5)
    assert result["krum"] == pytest.approx(1.0)
    assert result["rest"] == pytest.approx(3.0)


def test_grouped_electrons_reject_double_match():
    with pytest.raises(NoiseError):
        noise.grouped_electrons({"n.xkrum.xmin": 1e-6}, {"input": ".xmin", "krum": ".xkrum."}, 1e-6)
