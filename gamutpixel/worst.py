"""Worst case over named figures."""

import math

from gamutpixel.errors import MeasurementError

SENSES = ("min", "max")


def worst(values, sense):
    """Worst value of a dict of named figures and the name it came from.

    With sense "min" the smallest value is the worst (for example a phase
    margin), with "max" the largest. On a tie the first name wins.
    """
    if sense not in SENSES:
        raise MeasurementError(f"sense {sense!r} is not one of {', '.join(SENSES)}")
    if not values:
        raise MeasurementError("no figures to compare")

    # Check every figure
    figures = {}
    for name, value in values.items():
        if isinstance(value, bool):
            raise MeasurementError(f"{name}: {value!r} is not a number")
        try:
            figure = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name}: {value!r} is not a number") from None
        if math.isnan(figure):
            raise MeasurementError(f"{name}: figure is NaN")
        figures[name] = figure

    # Pick the worst
    pick = min if sense == "min" else max
    name = pick(figures, key=figures.get)
    return figures[name], name
