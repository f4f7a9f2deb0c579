#!/usr/bin/env python3
"""Error after a 27 C gain trim from review/bgr_mismatch.sp: one line a sample, then rms and worst.

usage: bgr_mismatch.py RUN_FOLDER NOMINAL_FOLDER
RUN_FOLDER holds the samples' folders of one `signoff sim ... bgr_mismatch --samples N` run, and
NOMINAL_FOLDER the nominal run's. A sample's ratio I_PTAT / V_CTAT at -40 and 125 C, over its own ratio
at 27 C and over the nominal's, is the frequency error that a gain trim leaves; the typical curve's
slope of ln f at that temperature turns it into C.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import load_curve  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)


def ratios(folder):
    text = (folder / "run.log").read_text()
    values = []
    for index in range(3):
        found = re.search(rf"^ratio{index} = (\S+)", text, re.M)
        if not found:
            raise SystemExit(f"bgr_mismatch: no ratio{index} in {folder / 'run.log'}")
        value = float(found.group(1))
        if not math.isfinite(value) or value <= 0:
            raise SystemExit(f"bgr_mismatch: ratio{index} = {value} in {folder / 'run.log'}: a measurement failed")
        values.append(value)
    return values


def slope(points, temp):
    """d ln f / dT of the typical curve on the tabulated segment that holds temp."""
    for (t1, f1), (t2, f2) in zip(points, points[1:]):
        if t1 <= temp <= t2:
            return math.log(f2 / f1) / (t2 - t1)
    raise SystemExit(f"bgr_mismatch: {temp} C is outside the typical curve")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, nominal_run = Path(sys.argv[1]), Path(sys.argv[2])
    nominal_folders = [f for f in nominal_run.iterdir() if f.is_dir()]
    if len(nominal_folders) != 1:
        raise SystemExit(f"bgr_mismatch: expected one nominal folder in {nominal_run}")
    nominal = ratios(nominal_folders[0])
    _, temps, freqs, _ = load_curve(ROOT / "model" / "typical_curve.csv")
    points = sorted(zip(temps, freqs))
    slopes = [slope(points, temp) for temp in TEMPS]
    errors = []
    for folder in sorted(f for f in run.iterdir() if f.is_dir() and "sample" in f.name):
        sample = ratios(folder)
        trimmed = [math.log((sample[k] / sample[1]) / (nominal[k] / nominal[1])) / slopes[k] for k in (0, 2)]
        errors.append(max(abs(e) for e in trimmed))
        print(f"{folder.name} error_m40c {trimmed[0]:+.3f} error_125c {trimmed[1]:+.3f}")
    if not errors:
        raise SystemExit(f"bgr_mismatch: no samples in {run}")
    rms = math.sqrt(sum(e * e for e in errors) / len(errors))
    print(f"samples = {len(errors)}")
    print(f"rms_c = {rms:.3f}")
    print(f"worst_c = {max(errors):.3f}")


if __name__ == "__main__":
    main()
