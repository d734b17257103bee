"""Measurement errors."""


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


class WaveformError(MeasurementError):
    """A waveform file that cannot be read."""


class TimingError(MeasurementError):
    """A record without the edge or pulse asked for."""


class LinearityError(MeasurementError):
    """A charge scan that cannot be fitted."""


class NoiseError(MeasurementError):
    """A noise spectrum that cannot be integrated."""
