#!/usr/bin/env python3
"""Start-up time: internal PWRUP rising edge to I_PTAT (the voltage across R1) within 2% of final."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, last_edge, read_wrdata, settling_time


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    record = read_wrdata(Path(folder) / "startup.dat", ["pwrup", "vr1"])
    time = record.scale

    # the last PWRUP rise starts the run that is judged
    edge = last_edge(time, record["pwrup"], float(vdd) / 2, rising=True)
    settle = settling_time(time, record["vr1"], edge, tolerance=0.02)
    print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        sys.exit(1)
