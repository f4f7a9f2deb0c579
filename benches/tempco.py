#!/usr/bin/env python3
"""Temperature error after a one-point trim at 27 C and 1.8 V, against the typical curve."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, load_curve, trim
from peltick_measure.environment import kit_cells, setting
from peltick_measure.netlist import mismatch_probe
from peltick_measure.sweep import Run, Timing, check_settled, simulate

TEMPS = (-40, -10, 10, 27, 45, 70, 100, 125)
TRIM_TEMP, TRIM_VDD = 27.0, 1.8


def tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"



def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    analog = ROOT / "ip" / "peltick_analog.spice"
    logic = kit_cells()
    curve, _, _, residual = load_curve(ROOT / "model" / "typical_curve.csv")
    probe = mismatch_probe([netlist, analog])

    # trim point first, then the corner's own supply, all in one process
    runs = [Run("trim", TRIM_TEMP, TRIM_VDD)] + [Run(f"at_{tag(temp)}", temp, vdd) for temp in TEMPS]
    includes = [f'.include "{path}"' for path in (header, netlist, analog, logic)]
    timing = Timing()
    sweep = simulate(folder, runs, includes, timing, probe=probe, name="tempco")

    # one mismatch draw for every temperature
    drawn = {point.probe for point in sweep.points.values()}
    if len(drawn) != 1:
        raise MeasureError(f"{probe} changed between temperatures ({sorted(drawn)}), so the runs saw different draws")

    points = [sweep[run.name] for run in runs[1:]]
    result = trim(curve, TEMPS, [point.freq_hz for point in points], sweep["trim"].freq_hz)

    print(f"trim_error_c = {result.trim_error_c:.4f}")
    print(f"untrimmed_error_c = {result.untrimmed_error_c:.4f}")
    if corner == "tt":
        print(f"fit_residual_c = {residual:.4f}")
    print(f"trim_gain = {result.gain:.6f}")
    print(f"trim_freq_mhz = {sweep['trim'].freq_hz / 1e6:.6f}")
    print(f"settling_low_pct_trim = {100 * sweep['trim'].low_drift:+.4f}")
    print(f"settling_high_pct_trim = {100 * sweep['trim'].high_drift:+.4f}")
    for point, error, untrimmed in zip(points, result.trimmed_errors, result.untrimmed_errors):
        name = tag(point.run.temp)
        print(f"freq_mhz_{name} = {point.freq_hz / 1e6:.6f}")
        print(f"chop_offset_pct_{name} = {100 * point.offset:.4f}")
        print(f"settling_low_pct_{name} = {100 * point.low_drift:+.4f}")
        print(f"settling_high_pct_{name} = {100 * point.high_drift:+.4f}")
        print(f"trimmed_c_{name} = {round(error, 4) + 0.0:.4f}")
        print(f"untrimmed_c_{name} = {round(untrimmed, 4) + 0.0:.4f}")
    print(f"fewest_periods = {min(point.counted for point in sweep.points.values())}")
    drift, drift_run, drift_state = sweep.settling()
    print(f"settling_pct = {100 * abs(drift):.4f}")
    print(f"settling worst in {drift_run} with CHOP {drift_state}, {100 * drift:+.4f}% "
          f"against a limit of {100 * timing.drift_limit:.4f}%")
    print(f"mismatch probe {probe}")
    print(f"probe_{tag(TEMPS[0])} = {sweep[runs[1].name].probe:.6e}")
    print(f"probe_{tag(TEMPS[-1])} = {sweep[runs[-1].name].probe:.6e}")
    print(f"cpu_s = {sweep.cpu_seconds:.1f}")
    print(f"cpu_s_per_temperature = {sweep.cpu_seconds / len(runs):.2f}")
    print(f"cpu_s_per_period = {sweep.cpu_seconds / sweep.simulated_periods:.4f}")
    for note in sweep.notes:
        print(f"note: {note}")

    # the figures above are printed first, so a state that had not settled still shows them
    check_settled(sweep.points.values(), timing.drift_limit)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"tempco failed: {error}", file=sys.stderr)
        sys.exit(1)
