#!/usr/bin/env python3
"""Splits each oscillator period of review/period_terms.sp into ramp, comparator delay and switch-over."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, crossings, read_wrdata

NAMES = ["vc", "vctat", "trip", "iramp", "select"]


def periods(path, vdd):
    record = read_wrdata(path, NAMES)
    time = record.scale
    vc, vctat, trip, current, select = (record[name] for name in NAMES)

    # each edge of select hands the ramp to the other capacitor
    starts = np.sort(np.concatenate([crossings(time, select, vdd / 2, rising=True),
                                     crossings(time, select, vdd / 2, rising=False)]))
    rows = []
    for start, end in zip(starts, starts[1:]):
        inside = (time > start) & (time < end)
        trips = crossings(time[inside], trip[inside], vdd / 2, rising=True)
        # the last crossing before TRIP, because VC can ring across V_CTAT as the capacitors swap
        cross = crossings(time[inside], (vc - vctat)[inside], 0.0, rising=True)
        cross = cross[cross < trips[0]][-1:] if len(trips) else cross[:0]
        if not len(cross) or not len(trips):
            raise MeasureError(f"{path.name}: a period from {start:.4g} s has no crossing or trip")
        ramp = (time >= start) & (time <= cross[0])
        rows.append({"period_ns": (end - start) * 1e9, "ramp_ns": (cross[0] - start) * 1e9,
                     "delay_ns": (trips[0] - cross[0]) * 1e9, "switch_ns": (end - trips[0]) * 1e9,
                     "start_mv": float(np.min(vc[inside])) * 1e3, "vctat_mv": np.interp(cross[0], time, vctat) * 1e3,
                     "iramp_ua": np.trapezoid(current[ramp], time[ramp]) / (cross[0] - start) * 1e6})
    if len(rows) < 3:
        raise MeasureError(f"{path.name}: only {len(rows)} whole periods")
    # the first period can carry the CHOP buffer's settling
    return {key: float(np.mean([row[key] for row in rows[1:]])) for key in rows[0]}


def main(folder, vdd):
    terms = {temp: periods(Path(folder) / f"terms_{temp}.dat", vdd) for temp in (-40, 27, 125)}
    for temp, row in terms.items():
        print(f"{temp:4d} C  " + "  ".join(f"{key} {value:.4f}" for key, value in row.items()))
    hot, room = terms[125], terms[27]
    added = {temp: row["period_ns"] - row["ramp_ns"] for temp, row in terms.items()}
    print(f"ln f(125)/f(27): {np.log(room['period_ns'] / hot['period_ns']):.5f}, "
          f"ramp alone {np.log(room['ramp_ns'] / hot['ramp_ns']):.5f}, "
          f"I/V_CTAT {np.log(hot['iramp_ua'] / hot['vctat_mv'] * room['vctat_mv'] / room['iramp_ua']):.5f}")
    print(f"added time (delay and switch-over): {added[-40]:.3f} ns at -40 C, {added[27]:.3f} at 27 C, {added[125]:.3f} at 125 C")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: period_terms.py RUN_FOLDER VDD")
    try:
        main(sys.argv[1], float(sys.argv[2]))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"period_terms failed: {error}")
