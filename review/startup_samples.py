#!/usr/bin/env python3
"""Start-up time of every mismatch sample in signoff sim folders of the startup bench, and how many miss."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError  # noqa: E402
from peltick_measure.figures import read_figures  # noqa: E402

LIMIT_US, STRETCH_US = 5.0, 2.0


def samples(folder):
    """Settling times of the mismatch samples under a run folder, by corner."""
    bench = Path(folder) / "spec" / "startup"
    if not bench.is_dir():
        raise MeasureError(f"{bench} is missing")
    found = {}
    for run in sorted(path for path in bench.iterdir() if path.is_dir() and "_sample_" in path.name):
        corner = run.name.partition("_sample_")[0]
        found.setdefault(corner, []).append(read_figures(run / "post.log", ["settle_us"])["settle_us"])
    if not found:
        raise MeasureError(f"{bench} holds no mismatch samples")
    return found


def summary(times):
    return (f"{len(times)} samples, {min(times):.2f} to {max(times):.2f} us, "
            f"{sum(time > LIMIT_US for time in times)} over {LIMIT_US:g} us, "
            f"{sum(time > STRETCH_US for time in times)} over {STRETCH_US:g} us")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        for folder in args.folders:
            for corner, times in samples(folder).items():
                print(f"{corner}: {summary(times)}")
    except MeasureError as error:
        print(f"startup_samples: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
