#!/usr/bin/env python3
"""One conversion's COUNT against the settled frequencies of its two CHOP states, from the same run."""

import math
import sys
from pathlib import Path

from numpy.polynomial import polynomial

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, frequency, last_edge, load_curve, read_wrdata, value_at
from peltick_measure.environment import setting
from peltick_measure.count import BITS, CLOCK_HZ, read_count

# the settled part of each CHOP state, as shares of its clock period
SETTLED_FROM = 0.5
MIN_PERIODS = 8


def settled(time, osc, level, start, stop):
    """Frequency over start..stop, and the change from its first half to its second, relative."""
    middle = (start + stop) / 2
    whole = frequency(time, osc, level, start, stop, MIN_PERIODS)
    early = frequency(time, osc, level, start, middle, MIN_PERIODS // 2)
    late = frequency(time, osc, level, middle, stop, MIN_PERIODS // 2)
    return whole, (late - early) / whole


def measure(record, vdd, temp, curve):
    time, level = record.scale, vdd / 2
    period = 1 / CLOCK_HZ

    # COUNT, latched at DONE's last rise
    done = last_edge(time, record["done"], level, rising=True)
    if value_at(time, record["done"], time[-1]) < level:
        raise MeasureError("DONE fell again before the end of the record")
    count = read_count(record, time[-1], vdd)

    # window: CHOP high for one clock period, then low for one
    start = last_edge(time, record["chop"], level, rising=True, before=done)
    toggle = start + period
    stop = toggle + period
    if stop > time[-1]:
        raise MeasureError(f"the count window ends at {stop:.6g} s, after the record")
    if value_at(time, record["chop"], start + period / 2) < level:
        raise MeasureError("CHOP is not high in the first half of the window")
    if value_at(time, record["chop"], toggle + period / 2) > level:
        raise MeasureError("CHOP is not low in the second half of the window")

    # settled frequencies, from the late part of each state
    high, high_drift = settled(time, record["osc"], level, start + SETTLED_FROM * period, toggle)
    low, low_drift = settled(time, record["osc"], level, toggle + SETTLED_FROM * period, stop)
    window = frequency(time, record["osc"], level, start, stop) * 2 * period
    expected = (high + low) * period

    # error, in counts and through the typical curve's slope at this temperature
    inside = min(max(temp, curve.low), curve.high)
    slope = float(polynomial.polyval(inside, polynomial.polyder(curve.coefficients)))
    error = count - expected
    return {
        "count": count,
        "f_high_mhz": high / 1e6,
        "f_low_mhz": low / 1e6,
        "high_drift_ppm": high_drift * 1e6,
        "low_drift_ppm": low_drift * 1e6,
        "expected_count": expected,
        "window_count": window,
        "count_error": error,
        "error_c": error / expected / slope,
        "dlnf_dt_ppm": slope * 1e6,
    }


def main():
    folder, vdd, temp = (setting(f"SIGNOFF_{key}") for key in ("DIR", "VDD", "TEMP"))
    vdd, temp = float(vdd), float(temp)
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise MeasureError(f"cannot measure at {vdd} V and {temp} C")
    curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")
    names = ["osc", "chop", "done"] + [f"count{bit}" for bit in range(BITS)]
    record = read_wrdata(Path(folder) / "count.dat", names)

    figures = measure(record, vdd, temp, curve)
    print(f"count = {figures['count']}")
    for name, value in figures.items():
        if name != "count":
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"conversion_settled failed: {error}", file=sys.stderr)
        sys.exit(1)
