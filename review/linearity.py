#!/usr/bin/env python3
"""Reading error over -40 to 125 C in 1 C steps at one corner, from the model with the RTL.

The leaves are simulated at a few temperatures and each model constant is fitted as a cubic in
temperature. The tester's trim is taken the datasheet's way, from test-mode GATE windows at
27 C and 1.8 V, and every reading is one conversion's COUNT read back through the typical
curve.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, load_curve
from peltick_measure.blocks import simulate
from peltick_measure.environment import kit_cells, setting
from peltick_measure.model import CLK_HZ, PARAMETERS, model_hz, parameters_from, run_model
from peltick_measure.sweep import Run

NODES = (-40, -15, 10, 27, 50, 75, 100, 125)
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TESTER_WINDOWS, GATE_NS = 4, 500e3



def fitted(points, temps):
    """Each model constant as a cubic in temperature."""
    table = {key: np.array([points[temp][key] for temp in temps]) for key in PARAMETERS if key != "T_START"}
    return {key: polynomial.polyfit(temps, values, 3) for key, values in table.items()}


def at(fits, temp):
    return {key: float(polynomial.polyval(temp, fit)) for key, fit in fits.items()}


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    logic = kit_cells()
    curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")

    # leaves at the nodes, the trim point first
    includes = [f'.include "{path}"' for path in (header, netlist, logic)]
    runs = [Run("trim", TRIM_TEMP, TRIM_VDD)] + [Run(f"node_{index}", temp, vdd) for index, temp in enumerate(NODES)]
    points, cpu = simulate(folder, runs, includes, name="linearity")
    constants = {run.temp: parameters_from(points[run.name]) for run in runs[1:]}
    node_error = max(abs(model_hz(constants[run.temp], chop) / hz - 1)
                     for run in runs[1:] for chop, hz in ((0, points[run.name].low_hz), (1, points[run.name].high_hz)))
    fits = fitted(constants, NODES)

    # tester's trim: GATE windows over both CHOP states at 27 C and 1.8 V
    trim_constants = parameters_from(points["trim"])
    windows = run_model(folder / "icarus", trim_constants, windows=TESTER_WINDOWS, gate_ns=GATE_NS, name="tester")
    if sorted(chop for _, chop in windows) != sorted([0, 1] * (TESTER_WINDOWS // 2)):
        raise MeasureError(f"the tester's windows did not cover both CHOP states evenly: {windows}")
    tester_hz = np.mean([count for count, _ in windows]) / (GATE_NS * 1e-9)
    settled_hz = (model_hz(trim_constants, 0) + model_hz(trim_constants, 1)) / 2
    gain = tester_hz / curve.reference_hz
    tester_trim_c = curve.temperature_of(settled_hz, gain, math.inf) - TRIM_TEMP

    # one conversion at every degree
    # A conversion starts the oscillator from PWRUP one CLK period before the window, so its
    # phase is set by the start-up and not random, and a reading carries up to one whole count.
    start = float(np.median([constants[temp]["T_START"] for temp in NODES]))
    rows = []
    for temp in range(-40, 126):
        constants_t = at(fits, temp)
        constants_t["T_START"] = start
        settled = (model_hz(constants_t, 0) + model_hz(constants_t, 1)) / 2
        count = run_model(folder / "icarus", constants_t, name="reading")
        reading = curve.temperature_of(count * CLK_HZ / 2, gain, 20.0) - temp
        exact = curve.temperature_of(settled, gain, 20.0) - temp
        step = curve.temperature_of((count + 1) * CLK_HZ / 2, gain, math.inf) - curve.temperature_of(
            count * CLK_HZ / 2, gain, math.inf)
        rows.append((temp, count, settled * 2 / CLK_HZ, exact, reading, step))

    with open(folder / "linearity.csv", "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["temp_c", "count", "settled_count", "settled_error_c", "reading_error_c", "c_per_count"])
        table.writerows(rows)

    print(f"reading_error_c = {max(abs(row[4]) for row in rows):.3f}")
    print(f"settled_error_c = {max(abs(row[3]) for row in rows):.3f}")
    print(f"tester_trim_c = {tester_trim_c:.4f}")
    print(f"tester_mean_count = {np.mean([count for count, _ in windows]):.2f}")
    print(f"model_node_error_pct = {100 * node_error:.3f}")
    print(f"count_m40c = {rows[0][1]}")
    print(f"count_125c = {rows[-1][1]}")
    print(f"c_per_count_m40c = {rows[0][5]:.3f}")
    print(f"c_per_count_125c = {rows[-1][5]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        sys.exit(1)
