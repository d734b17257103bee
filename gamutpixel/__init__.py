"""Measurements for the gamutpixel benches."""

from gamutpixel.errors import (
    LinearityError,
    MeasurementError,
    NoiseError,
    TimingError,
    WaveformError,
)

__all__ = [
    "LinearityError",
    "MeasurementError",
    "NoiseError",
    "TimingError",
    "WaveformError",
]
