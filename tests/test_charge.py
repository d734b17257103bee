"""Injected charge tests."""

import numpy as np
import pytest

from gamutpixel.charge import ELECTRON, read_capacitance, step_electrons
from gamutpixel.errors import MeasurementError

CINJ = 20e-15


def record():
    # 80.1 mV step on the top plate at 1 us, the bottom rising 1 mV and settling back
    t = np.array([0.0, 0.5e-6, 1.0e-6, 1.005e-6, 1.1e-6, 3e-6, 5e-6])
    top = np.array([0.0, 0.0, 0.0, 0.0801, 0.0801, 0.0801, 0.0801])
    bottom = np.array([0.78, 0.78, 0.78, 0.781, 0.7805, 0.7801, 0.78])
    return t, top, bottom


def test_whole_step_gives_ten_thousand_electrons():
    t, top, bottom = record()
    charge = step_electrons(CINJ, t, top, bottom, 0.9e-6, 5e-6)
    assert charge == pytest.approx(CINJ * 0.0801 / ELECTRON, rel=1e-9)
    assert charge == pytest.approx(10000, rel=2e-3)


def test_bottom_plate_movement_is_taken_off():
    # at 1.1 us the bottom is 0.5 mV up, so 0.5 mV x 20 fF has not yet passed
    t, top, bottom = record()
    charge = step_electrons(CINJ, t, top, bottom, 0.9e-6, 1.1e-6)
    assert charge == pytest.approx(CINJ * (0.0801 - 0.0005) / ELECTRON, rel=1e-9)


def test_falling_step_is_negative():
    t, top, bottom = record()
    charge = step_electrons(CINJ, t, top[::-1], bottom, 0.9e-6, 5e-6)
    assert charge < 0


def test_instants_out_of_order_or_outside_raise():
    t, top, bottom = record()
    with pytest.raises(MeasurementError):
        step_electrons(CINJ, t, top, bottom, 3e-6, 1e-6)
    with pytest.raises(MeasurementError):
        step_electrons(CINJ, t, top, bottom, 1e-6, 6e-6)
    with pytest.raises(MeasurementError):
        step_electrons(CINJ, t, top[:-1], bottom, 1e-6, 2e-6)


def test_capacitance_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("2.0016E-14\n")
    assert read_capacitance(good) == pytest.approx(20.016e-15)
    for text in ["", "2e-14 3e-14", "twenty", "nan", "2e-9"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasurementError):
            read_capacitance(bad)
    with pytest.raises(MeasurementError):
        read_capacitance(tmp_path / "missing.txt")
