"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


class Record:
    """The vectors of one wrdata file, by name. The scale (time) is always the first column."""

    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self._columns = dict(zip(names, columns))

    @property
    def scale(self):
        return self._columns[self.names[0]]

    @property
    def end(self):
        return float(self.scale[-1])

    def __contains__(self, name):
        return _key(name, self._columns) is not None

    def __getitem__(self, name):
        key = _key(name, self._columns)
        if key is None:
            raise MeasureError(f"{self.path.name} has no vector {name} (it holds {', '.join(self.names)})")
        return self._columns[key]


def _key(name, columns):
    wanted = name.lower()
    for key in columns:
        plain = key.lower()
        if plain == wanted or plain == f"v({wanted})":
            return key
    return None


def read_wrdata(path, needed=(), min_rows=2):
    """Read a wrdata file. Every vector in needed must be present, and the scale must never run backwards."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header of names
    names = [name.lower() for name in lines[0]]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header of vector names (was wr_vecnames set?)")
    if len(names) < 2 or len(set(names)) != len(names):
        raise MeasureError(f"{path} has a garbled header: {' '.join(lines[0])}")

    # rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path} holds {len(rows)} rows, fewer than {min_rows}")
    for number, row in enumerate(rows, start=1):
        if len(row) != len(names):
            raise MeasureError(f"{path} row {number} has {len(row)} values for {len(names)} names")
        if not all(map(_is_number, row)):
            raise MeasureError(f"{path} row {number} is not numeric: {' '.join(row)}")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale {names[0]} runs backwards")
    if table[-1, 0] <= table[0, 0]:
        raise MeasureError(f"{path}: the scale {names[0]} spans nothing")

    record = Record(path, names, list(table.T))
    missing = [name for name in needed if name not in record]
    if missing:
        raise MeasureError(f"{path} has no vector {', '.join(missing)} (it holds {', '.join(names)})")
    return record


def _is_number(word):
    try:
        return math.isfinite(float(word)) and "_" not in word
    except ValueError:
        return False
