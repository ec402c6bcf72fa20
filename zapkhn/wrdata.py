"""Reader of the text files that ngspice writes with wrdata."""

import math

import numpy as np


def read(path, scale, names, complex_values=False):
    """Return the scale and a dict of the named vectors of a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set. ngspice
    writes a complex vector as two columns under the same name, real part
    first, so complex_values selects which form every wanted vector must have.
    """
    try:
        with open(path) as file:
            rows = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = rows[0]
    if header[0] != scale:
        raise ValueError(f"{path}: the first column is {header[0]!r}, not {scale!r}")
    columns = _columns(path, header)
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: the header does not name {', '.join(missing)}")
    for name in names:
        width = columns[name][1]
        if width != (2 if complex_values else 1):
            form = "complex" if width == 2 else "real"
            raise ValueError(f"{path}: {name} is {form}")

    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")
    values = np.empty((len(rows) - 1, len(header)))
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} holds {len(row)} values, the header {len(header)}")
        for column, token in enumerate(row):
            try:
                value = float(token)
            except ValueError:
                raise ValueError(f"{path}: line {number}: {token!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: {token} is not finite")
            values[number - 2, column] = value

    sweep = values[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{path}: the {scale} column is not increasing")
    vectors = {}
    for name in names:
        start, width = columns[name]
        vector = values[:, start]
        if width == 2:
            vector = vector + 1j * values[:, start + 1]
        vectors[name] = vector
    return sweep, vectors


def _columns(path, header):
    columns = {}
    previous = None
    for index, name in enumerate(header[1:], start=1):
        if name == previous and columns[name][1] == 1:
            columns[name] = (columns[name][0], 2)
        elif name in columns:
            raise ValueError(f"{path}: {name} appears more than once in the header")
        else:
            columns[name] = (index, 1)
        previous = name
    return columns
