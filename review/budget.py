#!/usr/bin/env python3
"""Error budget of one reading, summed at each temperature of every tempco run under the given folders.

A reading is taken at one temperature on one part, so its terms add there: the settled error
after trim of that corner or sample at that temperature, one count of COUNT and the counts of
settling and three-sigma noise at that temperature's count size, and the fixed terms. The sum of
the worst of each term anywhere is printed beside it as the looser bound.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from peltick_measure import MeasureError, load_curve  # noqa: E402
from peltick_measure.figures import read_figures  # noqa: E402
from tempco import TEMPS, tag  # noqa: E402

WINDOW_S = 2 / 32768.0


def figures(log):
    """Settled error after trim (C) and frequency (Hz) at each temperature of one tempco log."""
    names = [f"{kind}_{tag(temp)}" for temp in TEMPS for kind in ("trimmed_c", "freq_mhz")]
    found = read_figures(log, names)
    return {temp: (found[f"trimmed_c_{tag(temp)}"], found[f"freq_mhz_{tag(temp)}"] * 1e6) for temp in TEMPS}


def count_c(curve, temp, freq_hz):
    """One count of COUNT in C at this temperature and frequency."""
    slope = float(curve.log_ratio(temp + 0.5) - curve.log_ratio(temp - 0.5))
    return 1.0 / (freq_hz * WINDOW_S * slope)


def budget(points, curve, settling_counts, noise_counts, fixed_c):
    """The worst sum over temperature of one run, with its temperature and terms."""
    rows = []
    for temp, (error, freq_hz) in points.items():
        count = count_c(curve, temp, freq_hz)
        counts = count * (1 + settling_counts + 3 * noise_counts)
        rows.append((abs(error) + counts + fixed_c, temp, abs(error), count))
    return max(rows)


def runs(folder):
    logs = sorted((Path(folder) / "spec" / "tempco").glob("*/command.log"))
    if not logs:
        raise MeasureError(f"{folder} holds no tempco runs")
    return logs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff run or sim folders with tempco runs")
    parser.add_argument("--settling-counts", type=float, required=True, help="worst settling of a conversion, counts")
    parser.add_argument("--noise-counts", type=float, required=True, help="worst noise sigma of COUNT, counts")
    parser.add_argument("--fixed-c", type=float, required=True, help="tester trim, CLK and insertion terms, C")
    args = parser.parse_args()
    try:
        curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")
        worst_error, worst_count, worst = 0.0, 0.0, None
        for folder in args.folders:
            for log in runs(folder):
                points = figures(log)
                total, temp, error, count = budget(points, curve, args.settling_counts, args.noise_counts, args.fixed_c)
                worst_error = max(worst_error, max(abs(value) for value, _ in points.values()))
                worst_count = max(worst_count, max(count_c(curve, t, f) for t, (_, f) in points.items()))
                print(f"{log.parent.name}: {total:.2f} C at {temp} C (settled {error:.2f} C, one count {count:.2f} C)")
                if worst is None or total > worst[0]:
                    worst = (total, temp, log.parent.name)
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    loose = worst_error + worst_count * (1 + args.settling_counts + 3 * args.noise_counts) + args.fixed_c
    print(f"worst_sum_c = {worst[0]:.2f}")
    print(f"worst_sum_at = {worst[2]} {worst[1]} C")
    print(f"sum_of_worst_terms_c = {loose:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
