"""Synthetic wrdata records for the post-script tests."""

import numpy as np

VDD = 1.8


def write(path, columns):
    """A wrdata file with one scale column first, as ngspice writes it with wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def step(time, edges, high=VDD):
    """A logic level that toggles at each time in edges, starting low, with 1 ns ramps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in edges:
        points += [(edge - 0.5e-9, level), (edge + 0.5e-9, high - level)]
        level = high - level
    points.append((time[-1], level))
    return np.interp(time, *zip(*points))
