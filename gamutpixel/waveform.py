"""ngspice wrdata reader."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamutpixel.errors import WaveformError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


@dataclass(frozen=True)
class Waveform:
    """Vectors of one wrdata file, looked up by name (case-insensitive)."""

    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key == self.scale_name:
            return self.scale
        if key not in self.vectors:
            known = ", ".join([self.scale_name, *self.vectors])
            raise WaveformError(f"{self.path}: no vector {name!r} (the file has {known})")
        return self.vectors[key]

    def __contains__(self, name):
        key = name.lower()
        return key == self.scale_name or key in self.vectors


def read_wrdata(path, names=None, scale_name="time"):
    """Read a file written by ngspice's wrdata.

    Both layouts are taken: a scale and value pair for every vector (the
    default), or one scale column followed by one column per vector
    (`set wr_singlescale`). A header line of names (`set wr_vecnames`) is
    used when present. A file without a header needs `names`, the vector
    names in the order of the wrdata command, and its scale is called
    `scale_name`.
    """
    path = Path(path)
    wanted = [name.lower() for name in names] if names is not None else None

    # Read lines
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # Split off the header
    first_number, first_tokens = lines[0]
    if not any(NUMBER.fullmatch(token) or NOT_FINITE.fullmatch(token) for token in first_tokens):
        header = [token.lower() for token in first_tokens]
        rows = lines[1:]
    else:
        header = None
        rows = lines

    # Work out the layout
    if header is not None:
        scale_name, vector_names, paired = _layout_from_header(path, header)
        if wanted is not None:
            missing = [name for name in wanted if name not in vector_names]
            if missing:
                raise WaveformError(
                    f"{path}: header has no vector {', '.join(missing)} "
                    f"(it has {', '.join(vector_names)})"
                )
    else:
        if wanted is None:
            raise WaveformError(
                f"{path}: file has no header line, so the vector names must be given"
            )
        if len(set(wanted)) != len(wanted) or scale_name.lower() in wanted:
            raise WaveformError(
                f"{path}: names repeat or reuse the scale name: {scale_name}, {', '.join(wanted)}"
            )
        scale_name = scale_name.lower()
        vector_names = wanted
        count = len(first_tokens)
        if count == 2 * len(wanted):
            paired = True
        elif count == len(wanted) + 1:
            paired = False
        else:
            raise WaveformError(
                f"{path}:{first_number}: {count} columns do not fit {len(wanted)} vectors "
                f"({2 * len(wanted)} in pairs or {len(wanted) + 1} with one scale)"
            )
    columns = 2 * len(vector_names) if paired else len(vector_names) + 1

    # Parse the numbers
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data lines, at least 2 are needed")
    data = np.empty((len(rows), columns))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != columns:
            raise WaveformError(
                f"{path}:{number}: {len(tokens)} columns, {columns} expected"
            )
        for column, token in enumerate(tokens):
            if NUMBER.fullmatch(token):
                data[row, column] = float(token)
            elif NOT_FINITE.fullmatch(token):
                raise WaveformError(f"{path}:{number}: value {token!r} is not finite")
            else:
                raise WaveformError(f"{path}:{number}: {token!r} is not a number")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value overflows to infinity")

    # Drop repeated points, keeping the later one, because ngspice writes the
    # last time point of a transient twice
    repeated = np.concatenate((data[1:, 0] == data[:-1, 0], [False]))
    if repeated.any():
        data = data[~repeated]
        rows = [row for row, drop in zip(rows, repeated) if not drop]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} distinct points, at least 2 are needed")

    # Check the scale
    scale = data[:, 0]
    if paired:
        for index in range(1, len(vector_names)):
            if not np.array_equal(data[:, 2 * index], scale):
                raise WaveformError(
                    f"{path}: scale of {vector_names[index]} differs from the first scale "
                    f"(vectors of different plots)"
                )
    _check_monotonic(path, rows, scale)

    # Refuse pairs read as one scale, because a headerless file of n pairs
    # has as many columns as one scale and 2n - 1 vectors.
    if header is None and not paired and columns % 2 == 0 and columns > 2:
        if all(np.array_equal(data[:, index], scale) for index in range(2, columns, 2)):
            raise WaveformError(
                f"{path}: columns look like scale and value pairs of {columns // 2} vectors, "
                f"not one scale and {len(vector_names)} vectors"
            )

    # Collect the vectors
    if paired:
        values = {name: data[:, 2 * index + 1].copy() for index, name in enumerate(vector_names)}
    else:
        values = {name: data[:, index + 1].copy() for index, name in enumerate(vector_names)}
    if wanted is not None:
        values = {name: values[name] for name in wanted}
    return Waveform(path=path, scale_name=scale_name, scale=scale.copy(), vectors=values)


def _layout_from_header(path, header):
    # A repeated name is a complex vector, which wrdata writes as real and
    # imaginary columns under one name.
    if len(header) < 2:
        raise WaveformError(f"{path}: header names no vector: {' '.join(header)}")
    scale_name = header[0]
    pair_scales = header[0::2]
    if len(header) % 2 == 0 and all(name == scale_name for name in pair_scales):
        paired = True
        vector_names = header[1::2]
    else:
        paired = False
        vector_names = header[1:]
    seen = set()
    for name in vector_names:
        if name in seen or name == scale_name:
            raise WaveformError(
                f"{path}: header repeats {name!r} as wrdata does for a complex vector, "
                f"which cannot be read (write its real part or magnitude instead)"
            )
        seen.add(name)
    return scale_name, vector_names, paired


def _check_monotonic(path, rows, scale):
    steps = np.diff(scale)
    if np.all(steps > 0) or np.all(steps < 0):
        return
    direction = 1.0 if steps[0] > 0 else -1.0
    bad = int(np.argmax(~(steps * direction > 0)))
    number = rows[bad + 1][0]
    raise WaveformError(
        f"{path}:{number}: scale is not monotonic "
        f"({scale[bad]:.9g} followed by {scale[bad + 1]:.9g})"
    )
