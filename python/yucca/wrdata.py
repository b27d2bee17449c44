"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read(path):
    """{name: array}; the scale (time or frequency) comes first. A complex vector is written as two equal names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has another number of columns than the header")
    try:
        table = np.array(rows, float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    found, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            found[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            found[name] = table[:, column]
            column += 1
    return found


def column(data, name, path="the table"):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"{path} has no column {name} (it has {', '.join(data)})") from None
