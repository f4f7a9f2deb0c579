#!/usr/bin/env python3
"""Reading noise of one conversion, estimated from the .noise spectra of review/noise_analog.sp.

ngspice has no periodic noise analysis, so the spectra are those of one CHOP state at rest and
the window weighting below stands in for the conversion's own sampling.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, load_curve, read_wrdata
from peltick_measure.environment import setting

CLOCK_HZ = 32768.0
BOLTZMANN = 1.380649e-23
BAND_HZ = (10.0, 1e6)
REPORT_HZ = (10.0, 1e3, 1e5, 1e6)


def spectrum(folder, name, columns=("onoise",)):
    record = read_wrdata(Path(folder) / f"noise_{name}.dat", columns, min_rows=10)
    freq = record.scale
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"noise_{name}.dat has a frequency axis that does not rise from above zero")
    densities = [record[column] for column in columns]
    for column, density in zip(columns, densities):
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise MeasureError(f"noise_{name}.dat: {column} holds a negative or non-finite density")
    return (freq, *densities)


def at(freq, density, where):
    if not freq[0] <= where <= freq[-1]:
        raise MeasureError(f"{where:g} Hz is outside the spectrum, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(where), np.log(freq), np.log(np.maximum(density, 1e-300)))))


def rms(freq, density, low=None, high=None, weight=None):
    """Square root of the integral of density**2 times weight over low..high, on a fine log grid."""
    low = freq[0] if low is None else low
    high = freq[-1] if high is None else high
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the spectrum, {freq[0]:g} to {freq[-1]:g} Hz")
    grid = np.geomspace(low, high, 200000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300)) * 2))
    if weight is not None:
        power = power * weight(grid)
    return float(math.sqrt(np.trapezoid(power, grid)))


def window(length):
    """|sinc|**2 of a continuous average over length seconds."""
    return lambda freq: np.sinc(freq * length) ** 2


def sampled(count, period):
    """Power response of the mean of count samples spaced period apart, aliases included."""
    def weight(freq):
        numerator = np.sin(np.pi * freq * count * period)
        denominator = count * np.sin(np.pi * freq * period)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(np.abs(denominator) < 1e-12, 1.0, numerator / denominator)
        return ratio ** 2
    return weight


def logged(folder, names):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not found:
            raise MeasureError(f"run.log has no {name}")
        values[name] = float(found[-1])
    return values


def estimate(folder, vdd, temp, curve):
    op = logged(folder, ["iptat_ua", "vctat_v", "rcheck_ohm", "second_v"])
    iptat, vctat = op["iptat_ua"] * 1e-6, op["vctat_v"]
    if not (iptat > 0 and vctat > 0):
        raise MeasureError(f"the bandgap is not up: I_PTAT {iptat:g} A, V_CTAT {vctat:g} V")
    if abs(op["second_v"] - vdd / 2) > 0.1 * vdd:
        raise MeasureError(f"the comparator's second stage sits at {op['second_v']:.3f} V, not at its trip point")

    # poly resistors must be noisy in .noise
    freq, density = spectrum(folder, "rcheck")
    thermal = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * op["rcheck_ohm"])
    resistor_ratio = at(freq, density, 3e3) / thermal
    if abs(resistor_ratio - 1) > 0.05:
        raise MeasureError(f"the poly resistor gives {resistor_ratio:.3f} of its thermal noise in .noise")

    # oscillator at this temperature, from the typical curve
    inside = min(max(temp, curve.low), curve.high)
    osc_hz = float(curve.frequency(temp))
    lnf_slope = float(polynomial.polyval(inside, polynomial.polyder(curve.coefficients)))
    length = 2 / CLOCK_HZ
    periods = osc_hz * length
    average, samples = window(length), sampled(round(periods), 1 / osc_hz)

    freq, vctat_density = spectrum(folder, "vctat")
    _, iptat_density = spectrum(folder, "iptat")
    _, frac_density = spectrum(folder, "frac")
    comp_freq, comp_out, comp_in = spectrum(folder, "comp", ("onoise", "inoise"))
    figures = {}
    for where in REPORT_HZ:
        label = f"{where / 1e3:g}khz" if where >= 1e3 else f"{where:g}hz"
        figures[f"vctat_nv_{label}"] = at(freq, vctat_density, where) * 1e9
        figures[f"iptat_fa_{label}"] = at(freq, iptat_density, where) * 1e15
        figures[f"comp_in_nv_{label}"] = at(comp_freq, comp_in, where) * 1e9

    # bandgap: flat band, window average, and V_CTAT as the oscillator samples it
    low, high = BAND_HZ
    figures["vctat_uv_band"] = rms(freq, vctat_density, low, high) * 1e6
    figures["iptat_pa_band"] = rms(freq, iptat_density, low, high) * 1e12
    figures["frac_ppm_band"] = rms(freq, frac_density, low, high) * 1e6
    vctat_window = rms(freq, vctat_density, low, weight=average)
    vctat_sampled = rms(freq, vctat_density, low, weight=samples)
    frac_window = rms(freq, frac_density, low, weight=average)
    figures["vctat_uv_window"] = vctat_window * 1e6
    figures["vctat_uv_sampled"] = vctat_sampled * 1e6
    figures["iptat_pa_window"] = rms(freq, iptat_density, low, weight=average) * 1e12
    figures["frac_ppm_window"] = frac_window * 1e6

    # The trip samples V_CTAT once a period, so its noise above half the oscillator frequency
    # aliases. We add that excess over the continuous average to dI/I - dV/V.
    aliased = math.sqrt(max(vctat_sampled ** 2 - vctat_window ** 2, 0.0)) / vctat
    sigma_ff = math.hypot(frac_window, aliased)
    figures["sigma_f_ppm"] = sigma_ff * 1e6

    # comparator: input noise over its own bandwidth, as a threshold noise at each trip
    gain = comp_out[0] / comp_in[0]
    comp_rms = rms(comp_freq, comp_out, low) / gain
    slope = vctat * osc_hz
    jitter = comp_rms / slope
    figures["comp_gain_db"] = 20 * math.log10(gain)
    figures["comp_uv_rms"] = comp_rms * 1e6
    figures["jitter_ps"] = jitter * 1e12

    # A trip early by dt starts the next ramp early too, so the jitter of the relaxation
    # oscillator walks: after N periods it is sqrt(N) times one period's. The edges-only
    # figure is what a fixed timebase would give.
    count_bgr = periods * sigma_ff
    count_comp = math.sqrt(periods) * jitter * osc_hz
    count_edges = math.sqrt(2) * jitter * osc_hz
    count = math.hypot(count_bgr, count_comp)
    figures["osc_mhz"] = osc_hz / 1e6
    figures["periods"] = periods
    figures["sigma_count_bgr"] = count_bgr
    figures["sigma_count_comp"] = count_comp
    figures["sigma_count_comp_edges"] = count_edges
    figures["sigma_count"] = count
    figures["sigma_c"] = count / periods / lnf_slope
    figures["resistor_noise_ratio"] = resistor_ratio
    return figures


def main():
    folder, vdd, temp = (setting(f"SIGNOFF_{key}") for key in ("DIR", "VDD", "TEMP"))
    curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")
    for name, value in estimate(folder, float(vdd), float(temp), curve).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
