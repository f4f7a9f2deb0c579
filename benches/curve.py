#!/usr/bin/env python3
"""Typical curve from a transistor sweep at typical process and 1.8 V; writes model/typical_curve.csv."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, fit_curve, save_curve
from peltick_measure.sweep import Run, Timing, check_settled, simulate, worst_drift

# off the tempco temperatures except at the ends, so the tempco check falls between nodes
TEMPS = (-40, -28, -18, 0, 18, 35, 53, 62, 80, 90, 108, 117, 125)
VDD = 1.8


def top_files(folder):
    """The ip files that no other ip file includes, so each subcircuit is read once."""
    files = sorted(folder.glob("*.spice"))
    included = set()
    for path in files:
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".include":
                included.add((path.parent / words[1].strip("\"'")).resolve())
    return [path for path in files if path.resolve() not in included]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes, each with its own run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "model" / "typical_curve.csv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "curve")
    parser.add_argument("--bgr", type=Path, help="netlist of peltick_bgr to use in place of its schematic, "
                        "such as the extraction that signoff writes")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        raise MeasureError("PDK_ROOT does not point at a folder holding sky130A")
    includes = [f'.lib "{kit}/libs.tech/combined/sky130.lib.spice" tt']
    files = top_files(ROOT / "ip")
    if args.bgr:
        if not args.bgr.is_file():
            raise MeasureError(f"{args.bgr} is missing")
        files = [args.bgr.resolve() if path.name == "peltick_bgr.spice" else path for path in files]
    includes += [f'.include "{path}"' for path in files]
    includes.append(f'.include "{kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')

    # one run folder per ngspice process
    runs = [Run(f"at_{index}", temp, VDD) for index, temp in enumerate(TEMPS)]
    jobs = max(1, min(args.jobs, len(runs)))
    shares = [runs[index::jobs] for index in range(jobs)]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        sweeps = list(pool.map(lambda item: simulate(args.work / f"part{item[0]}", item[1], includes, name="curve"),
                                enumerate(shares)))
    points = sorted((point for sweep in sweeps for point in sweep.points.values()), key=lambda point: point.run.temp)

    for point in points:
        print(f"{point.run.temp:6g} C  {point.freq_hz / 1e6:.6f} MHz  CHOP offset {100 * point.offset:+.3f} %")
    cpu = sum(sweep.cpu_seconds for sweep in sweeps)
    periods = sum(sweep.simulated_periods for sweep in sweeps)
    print(f"ngspice CPU {cpu:.1f} s, {cpu / len(runs):.2f} s per temperature, {cpu / periods:.4f} s per period")
    for note in sorted({note for sweep in sweeps for note in sweep.notes}):
        print(f"note: {note}")
    drift, run, state = worst_drift(points)
    print(f"settling worst in {run} with CHOP {state}, {100 * drift:+.4f}%")
    check_settled(points, Timing().drift_limit)

    temps = [point.run.temp for point in points]
    freqs = [point.freq_hz for point in points]
    curve, residual = fit_curve(temps, freqs)
    save_curve(args.out, curve, temps, freqs, residual)
    print(f"degree {curve.degree}, f(27 C) {curve.reference_hz / 1e6:.6f} MHz, residual {residual:.4f} C, written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"curve failed: {error}", file=sys.stderr)
        sys.exit(1)
