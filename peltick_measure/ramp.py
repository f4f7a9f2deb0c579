"""The terms of the oscillator period, taken from the ramp, comparator and reset waveforms."""

import dataclasses
import math

import numpy as np

from . import signals
from .errors import MeasureError


@dataclasses.dataclass(frozen=True)
class RampTerms:
    """Means over the whole periods of one window. Times in s, current in A, charge in F."""

    i_ptat: float
    v_ctat: float
    v_offset: float
    c_eff: float
    t_comp: float
    t_switch: float
    v_start: float
    period: float
    periods: int

    def model_period(self):
        """The model's period: ramp from the start voltage to the threshold, then delay and switch-over."""
        return self.c_eff * (self.v_ctat + self.v_offset - self.v_start) / self.i_ptat + self.t_comp + self.t_switch


def ramp_terms(time, vc, vctat, trip, current, supply, start, stop, step=1e-3):
    """Ramp current, CTAT voltage and its offset, effective capacitance, comparator delay, switch-over and start voltage.

    Each period runs from one TRIP rise to the next. Its ramp current is the mean while VC passes
    from 40% to 60% of V_CTAT (the trapezoidal rule can leave the current ringing from one time
    point to the next), and the slope is taken over the same span, so C_eff = I_PTAT / slope. V_CTAT is the mean over the window, and the offset is how far
    above it V_CTAT stands where the ramp crosses it, because the comparator's kickback
    ripples the filtered line. The comparator delay runs from VC crossing V_CTAT to TRIP at
    mid-supply. The ramp restarts where VC last leaves its lowest value by step, less the
    time the slope takes to climb step, so the switch-over runs from TRIP to there. The start
    voltage is the mid-ramp line's value at the restart: the charge that the comparator's input
    and the switches hand to the new capacitor, and any charge a reset left behind.
    """
    time, vc = signals._arrays(time, vc)
    for name, signal in (("vctat", vctat), ("trip", trip), ("current", current)):
        if np.shape(signal) != time.shape:
            raise MeasureError(f"{name} does not have one value a time point")
    vctat, trip, current = (np.asarray(signal, dtype=float) for signal in (vctat, trip, current))
    if not (np.all(np.isfinite(vctat)) and np.all(np.isfinite(trip)) and np.all(np.isfinite(current))):
        raise MeasureError("a waveform holds a value that is not finite")
    if not supply > 0:
        raise MeasureError(f"the supply must be positive, not {supply:g}")

    trips = signals.edges_in(time, trip, supply / 2, start, stop)
    if len(trips) < 2:
        raise MeasureError(f"{len(trips)} TRIP rises between {start:g} and {stop:g} s, and one period needs two")
    v_ctat = signals._time_mean(time, vctat, trips[0], trips[-1])
    if not 0 < v_ctat < supply:
        raise MeasureError(f"V_CTAT of {v_ctat:g} V is outside the supply")

    currents, capacitances, delays, switches, starts, offsets = [], [], [], [], [], []
    for begin, end in zip(trips[:-1], trips[1:]):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"the period at {begin:g} s has fewer than four samples")

        # restart and mid-ramp
        lowest = np.nonzero(inside)[0][np.argmin(vc[inside])]
        low_time, low_value = time[lowest], vc[lowest]
        marks = []
        for share in (0.4, 0.5, 0.6):
            found = signals.crossings(time, vc, share * v_ctat, rising=True)
            found = found[(found > low_time) & (found < end)]
            if not len(found):
                raise MeasureError(f"VC never passes {share:.0%} of V_CTAT in the period at {begin:g} s")
            marks.append(float(found[0]))
        slope = 0.2 * v_ctat / (marks[2] - marks[0])
        mid = marks[1]
        current_mid = signals._time_mean(time, current, marks[0], marks[2])
        if not current_mid > 0:
            raise MeasureError(f"the ramp current at {mid:g} s is {current_mid:g} A, not positive")

        leave = signals.crossings(time, vc, low_value + step, rising=True)
        leave = leave[(leave >= low_time) & (leave <= mid)]
        if not len(leave):
            raise MeasureError(f"VC never leaves its lowest value in the period at {begin:g} s")
        restart = float(leave[-1]) - step / slope

        above = signals.crossings(time, vc - vctat, 0.0, rising=True)
        above = above[(above > mid) & (above < end)]
        if not len(above):
            raise MeasureError(f"VC never crosses V_CTAT in the period at {begin:g} s")

        offsets.append(signals.value_at(time, vctat, float(above[0])) - v_ctat)
        currents.append(current_mid)
        capacitances.append(current_mid / slope)
        delays.append(end - float(above[0]))
        switches.append(restart - begin)
        starts.append(0.5 * v_ctat - slope * (mid - restart))

    if min(delays) <= 0 or min(switches) <= 0:
        raise MeasureError("a comparator delay or switch-over is not positive")
    return RampTerms(i_ptat=float(np.mean(currents)), v_ctat=v_ctat, v_offset=float(np.mean(offsets)),
                     c_eff=float(np.mean(capacitances)),
                     t_comp=float(np.mean(delays)), t_switch=float(np.mean(switches)),
                     v_start=float(np.mean(starts)),
                     period=float((trips[-1] - trips[0]) / (len(trips) - 1)), periods=len(trips) - 1)


def count_error_pct(model_count, transistor_count):
    """Distance of the model's count from the transistors', in percent of the latter."""
    for name, value in (("model", model_count), ("transistor", transistor_count)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} count must be a positive number, not {value!r}")
    return 100.0 * abs(model_count - transistor_count) / transistor_count

