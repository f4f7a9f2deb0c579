"""Figures that a bench, post or review script printed as lines of 'name = value'."""

import math
import re
from pathlib import Path

from .errors import MeasureError


def read_figures(path, names):
    """Each of names as a finite number, printed exactly once in the file at path."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    printed = re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text(errors="replace"))
    figures = {}
    for name in names:
        found = [value for key, value in printed if key == name]
        if len(found) != 1:
            raise MeasureError(f"{path} gives {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path} gives {name} as {found[0]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{path} gives {name} as {found[0]!r}, not a finite number")
    return figures
