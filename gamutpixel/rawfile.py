"""ngspice ASCII raw files, as `write` makes them with filetype=ascii."""

import math

import numpy as np

from gamutpixel.errors import WaveformError


def read_ascii_raw(path):
    """Names and values of the one plot in a real ASCII raw file.

    Returns a dict of numpy arrays by vector name, with ngspice's v( )
    wrapper removed. A complex plot, a count that does not match, or a
    value that is not a finite number raises WaveformError.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error

    # header
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise WaveformError(f"{path}: no Variables section")
    if fields.get("Flags") != "real":
        raise WaveformError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: variable or point count missing") from error
    if count < 1 or points < 1:
        raise WaveformError(f"{path}: {count} variables and {points} points")

    # variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        tokens = line.split()
        if len(tokens) < 2 or tokens[0] != str(len(names)):
            raise WaveformError(f"{path}: bad variable line {line!r}")
        name = tokens[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise WaveformError(f"{path}: {len(names)} of {count} variables before Values")

    # values, point by point
    tokens = " ".join(rest[1:]).split()
    if len(tokens) != points * (count + 1):
        raise WaveformError(f"{path}: {len(tokens)} tokens for {points} points of {count} values")
    table = np.empty((points, count))
    for point in range(points):
        block = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if block[0] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered {block[0]!r}")
        for column, token in enumerate(block[1:]):
            try:
                value = float(token)
            except ValueError as error:
                raise WaveformError(f"{path}: {token!r} is not a number") from error
            if not math.isfinite(value):
                raise WaveformError(f"{path}: {names[column]} is {token}")
            table[point, column] = value

    result = {}
    for column, name in enumerate(names):
        result.setdefault(name, table[:, column])
    return result
