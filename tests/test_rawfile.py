"""ASCII raw file tests; the case files are written by ngspice from tests/cases/noise_summary.sp and noise_spectrum.sp."""

from pathlib import Path

import pytest

from gamutpixel.errors import WaveformError
import numpy as np

from gamutpixel.noise import device_spectra
from gamutpixel.rawfile import read_ascii_raw

CASES = Path(__file__).parent / "cases"


def test_noise_summary_of_a_divider():
    # 1 k and 2 k: each resistor's output noise is sqrt(4kT R1||R2 ...) as ngspice gives it
    values = read_ascii_raw(CASES / "noise_summary.txt")
    assert values["onoise_total"][0] == pytest.approx(3.322588003916938e-06)
    assert values["onoise_total_r1_thermal"][0] == pytest.approx(2.712881745029658e-06)
    assert len(values) == 14


def test_device_lines_of_the_spectrum_add_up_to_the_total():
    values = read_ascii_raw(CASES / "noise_spectrum.txt")
    devices = device_spectra(values)
    assert sorted(devices) == ["r1", "r2"]
    power = sum(density ** 2 for density in devices.values())
    assert np.sqrt(power) == pytest.approx(values["onoise_spectrum"], rel=1e-9)


def test_broken_files_raise(tmp_path):
    good = (CASES / "noise_summary.txt").read_text()
    cases = {
        "complex": good.replace("Flags: real", "Flags: complex"),
        "short": good.rsplit("\n", 3)[0],
        "count": good.replace("No. Variables: 14", "No. Variables: 15"),
        "text": good.replace("1.918297078467664e-06", "x.y", 1),
        "nan": good.replace("1.918297078467664e-06", "nan", 1),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(text)
        with pytest.raises(WaveformError):
            read_ascii_raw(path)
    with pytest.raises(WaveformError):
        read_ascii_raw(tmp_path / "missing.raw")
