#!/usr/bin/env python3
"""Table of every conversion_settled run under the given folders, and the worst error."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError  # noqa: E402
from peltick_measure.figures import read_figures  # noqa: E402

COLUMNS = ("count", "f_high_mhz", "f_low_mhz", "expected_count", "count_error", "error_c", "window_count", "high_drift_ppm", "low_drift_ppm")


class TableError(Exception):
    pass


def figures(path):
    try:
        return read_figures(path, COLUMNS)
    except MeasureError as error:
        raise TableError(str(error)) from None


def runs(folder):
    bench = Path(folder) / "spec" / "conversion_settled"
    if not bench.is_dir():
        raise TableError(f"{bench} is missing")
    found = []
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        corner, _, sample = run.name.partition("_sample_")
        found.append((corner, sample or "nominal", figures(run / "post.log")))
    if not found:
        raise TableError(f"{bench} holds no runs")
    return found


def worst(rows, key):
    """The row of largest absolute value of key; the first of equal ones."""
    best = None
    for row in rows:
        if best is None or abs(row[2][key]) > abs(best[2][key]):
            best = row
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    rows = [row for folder in args.folders for row in runs(folder)]

    print("| corner | sample | COUNT | f_high (MHz) | f_low (MHz) | expected | error (counts) | error (C) | settling (counts) | drift high, low (ppm) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, sample, values in rows:
        print(f"| {corner} | {sample} | {values['count']:.0f} | {values['f_high_mhz']:.5f} | {values['f_low_mhz']:.5f} "
              f"| {values['expected_count']:.3f} | {values['count_error']:+.3f} | {values['error_c']:+.3f} "
              f"| {values['window_count'] - values['expected_count']:+.3f} | {values['high_drift_ppm']:+.2f}, {values['low_drift_ppm']:+.2f} |")
    corner, sample, values = worst(rows, "count_error")
    print(f"worst_count_error = {values['count_error']:.4f} ({corner} {sample})")
    corner, sample, values = worst(rows, "error_c")
    print(f"worst_error_c = {values['error_c']:.4f} ({corner} {sample})")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"conversion_table failed: {error}", file=sys.stderr)
        sys.exit(1)
