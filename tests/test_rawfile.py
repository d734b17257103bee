"""ASCII raw file tests; the case file is written by ngspice from tests/cases/noise_summary.sp."""

from pathlib import Path

import pytest

from gamutpixel.errors import WaveformError
from gamutpixel.noise import device_totals
from gamutpixel.rawfile import read_ascii_raw

CASES = Path(__file__).parent / "cases"


def test_noise_summary_of_a_divider():
    # 1 k and 2 k: each resistor's output noise is sqrt(4kT R1||R2 ...) as ngspice gives it
    values = read_ascii_raw(CASES / "noise_summary.txt")
    assert values["onoise_total"][0] == pytest.approx(3.322588003916938e-06)
    assert values["onoise_total_r1_thermal"][0] == pytest.approx(2.712881745029658e-06)
    assert len(values) == 14


def test_sources_of_the_summary_add_up_to_the_total():
    values = read_ascii_raw(CASES / "noise_summary.txt")
    names = list(values)
    totals = device_totals(names, [values[name][0] for name in names])
    assert sorted(totals) == ["r1_1overf", "r1_thermal", "r2_1overf", "r2_thermal"]
    power = sum(volts ** 2 for volts in totals.values())
    assert power ** 0.5 == pytest.approx(values["onoise_total"][0], rel=1e-9)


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
