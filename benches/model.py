#!/usr/bin/env python3
"""Model agreement: the real-number model's COUNT against the transistors' at one corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError
from peltick_measure.blocks import simulate
from peltick_measure.environment import kit_cells, setting
from peltick_measure.model import CLK_HZ, PARAMETERS, model_hz, parameters_from, run_model
from peltick_measure.ramp import count_error_pct
from peltick_measure.sweep import Run



def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    vdd, temp = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_TEMP"))
    logic = kit_cells()

    # block runs, both CHOP states
    includes = [f'.include "{path}"' for path in (header, netlist, logic)]
    points, cpu = simulate(folder, [Run("blocks", temp, vdd)], includes)
    point = points["blocks"]
    parameters = parameters_from(point)

    # the model with the RTL, one conversion; the window is CHOP high then CHOP low, a CLK period each
    model_count = run_model(folder, parameters)
    transistor_count = (point.high_hz + point.low_hz) / CLK_HZ

    print(f"count_error_pct = {count_error_pct(model_count, transistor_count):.4f}")
    print(f"model_count = {model_count}")
    print(f"transistor_count = {transistor_count:.3f}")
    for key in PARAMETERS:
        print(f"{key.lower()} = {parameters[key]:.6e}")
    for state, terms, freq in (("low", point.low, point.low_hz), ("high", point.high, point.high_hz)):
        print(f"freq_mhz_{state} = {freq / 1e6:.6f}")
        print(f"model_freq_error_pct_{state} = {100 * (model_hz(parameters, state == 'high') / freq - 1):.4f}")
        print(f"c_eff_ff_{state} = {terms.c_eff * 1e15:.2f}")
        print(f"t_comp_ns_{state} = {terms.t_comp * 1e9:.3f}")
        print(f"t_switch_ns_{state} = {terms.t_switch * 1e9:.3f}")
        print(f"v_start_mv_{state} = {terms.v_start * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
