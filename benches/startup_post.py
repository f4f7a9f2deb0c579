#!/usr/bin/env python3
"""Start-up time: internal PWRUP rising edge to I_PTAT (the voltage across R1) within 2% of final,
and the start-up injector's current once settled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from peltick_measure import MeasureError, last_edge, read_wrdata, settling_time

# ngspice's absolute current tolerance: an injector current below it is zero to the bench
INJECTOR_LIMIT = 1e-12


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    record = read_wrdata(Path(folder) / "startup.dat", ["pwrup", "vr1", "injector"])
    time = record.scale

    # the last PWRUP rise starts the run that is judged
    edge = last_edge(time, record["pwrup"], float(vdd) / 2, rising=True)
    settle = settling_time(time, record["vr1"], edge, tolerance=0.02)

    # the injector over the last tenth of the record, which also gives I_PTAT's final value
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    injector = float(np.max(np.abs(record["injector"][tail])))

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"injector_pa = {injector * 1e12:.4f}")
    if injector > INJECTOR_LIMIT:
        raise MeasureError(f"the start-up injector still carries {injector * 1e12:.3g} pA at the end of the run")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        sys.exit(1)
