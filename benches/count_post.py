#!/usr/bin/env python3
"""COUNT against the oscillator's own edges, for the conversion and test-mode benches."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, crossings, frequency, last_edge, read_wrdata, value_at
from peltick_measure.count import BITS, CLOCK_HZ, read_count


def conversion(record, vdd):
    time, level = record.scale, vdd / 2

    # result latched at DONE's last rise
    done = last_edge(time, record["done"], level, rising=True)
    if value_at(time, record["done"], time[-1]) < level:
        raise MeasureError("DONE fell again before the end of the record")
    count = read_count(record, time[-1], vdd)

    # window: two clock periods from the last CHOP rise before DONE
    start = last_edge(time, record["chop"], level, rising=True, before=done)
    stop = start + 2 / CLOCK_HZ
    if stop > time[-1]:
        raise MeasureError(f"the count window ends at {stop:.6g} s, after the record")
    freq = frequency(time, record["osc"], level, start, stop)
    return count, freq, abs(count - freq * 2 / CLOCK_HZ), stop - start


def testmode(record, vdd):
    time, level = record.scale, vdd / 2

    # the last whole GATE pulse
    falls = crossings(time, record["gate"], level, rising=False)
    rises = crossings(time, record["gate"], level, rising=True)
    if not len(falls):
        raise MeasureError("GATE never falls")
    stop = float(falls[-1])
    earlier = rises[rises < stop]
    if not len(earlier):
        raise MeasureError("GATE falls without a rise before it")
    start = float(earlier[-1])

    count = read_count(record, time[-1], vdd)
    freq = frequency(time, record["osc"], level, start, stop)
    return count, freq, abs(count - freq * (stop - start)), stop - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=("conversion", "testmode"), required=True)
    args = parser.parse_args()
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    names = ["osc", "chop", "gate", "done"] + [f"count{bit}" for bit in range(BITS)]
    record = read_wrdata(Path(folder) / "count.dat", names)

    count, freq, error, window = (conversion if args.mode == "conversion" else testmode)(record, float(vdd))
    print(f"count_error = {error:.4f}")
    print(f"count = {count}")
    print(f"freq_mhz = {freq / 1e6:.6f}")
    print(f"window_us = {window * 1e6:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"count_post failed: {error}", file=sys.stderr)
        sys.exit(1)
