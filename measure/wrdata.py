import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. A name that fills two adjacent
    columns is a complex vector (real, imaginary). Names are matched without
    regard to case, as ngspice does. With names given, the dict holds exactly
    those vectors under the spelling asked for.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0][1]
    rows = lines[1:]
    if any(is_number(field) for field in header):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(header) < 2:
        raise ValueError(f"{path}: header names no vector after the scale")
    if not rows:
        raise ValueError(f"{path}: no data rows")

    # numeric table
    table = np.empty((len(rows), len(header)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number}: '{field}' is not finite")
            table[index, column] = value

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        number = rows[int(np.argmax(np.diff(scale) < 0)) + 1][0]
        raise ValueError(f"{path}: scale '{header[0]}' falls at line {number}")

    # group columns into vectors
    vectors = {}
    spelling = {}
    column = 1
    while column < len(header):
        name = header[column]
        width = 1
        while column + width < len(header) and header[column + width].lower() == name.lower():
            width += 1
        if width > 2:
            raise ValueError(f"{path}: '{name}' fills {width} adjacent columns")
        if name.lower() in spelling:
            raise ValueError(f"{path}: '{name}' appears twice in the header")
        spelling[name.lower()] = name
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
        column += width

    if names is None:
        return scale, vectors
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name.lower() not in spelling]
    if missing:
        raise ValueError(f"{path}: missing vector {', '.join(missing)} (found {', '.join(vectors)})")
    return scale, {name: vectors[spelling[name.lower()]] for name in names}


def is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
