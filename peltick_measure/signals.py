"""Edges, frequency and settling of sampled waveforms."""

import numpy as np

from .errors import MeasureError


def _arrays(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("a signal needs a time and a value array of the same length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a signal holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses level upwards (or downwards), by linear interpolation."""
    time, signal = _arrays(time, signal)
    before, after = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def edges_in(time, signal, level, start, stop, rising=True):
    """Edge times within start <= t < stop."""
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    found = crossings(time, signal, level, rising)
    return found[(found >= start) & (found < stop)]


def count_rising(time, signal, level, start, stop):
    return len(edges_in(time, signal, level, start, stop))


def frequency(time, signal, level, start, stop, min_periods=1):
    """Frequency from the first and last rising edges inside the window."""
    found = edges_in(time, signal, level, start, stop)
    if len(found) < min_periods + 1:
        raise MeasureError(f"{len(found)} rising edges between {start:g} and {stop:g} s, "
                           f"and {min_periods} whole periods need {min_periods + 1}")
    return (len(found) - 1) / (found[-1] - found[0])


def first_edge(time, signal, level, rising=True, after=None):
    found = crossings(time, signal, level, rising)
    if after is not None:
        found = found[found >= after]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g}"
                           + (f" after {after:g} s" if after is not None else ""))
    return float(found[0])


def last_edge(time, signal, level, rising=True, before=None):
    found = crossings(time, signal, level, rising)
    if before is not None:
        found = found[found <= before]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g}"
                           + (f" before {before:g} s" if before is not None else ""))
    return float(found[-1])


def value_at(time, signal, when):
    time, signal = _arrays(time, signal)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, signal))


def settling_time(time, signal, start, tolerance=0.02, tail=0.1):
    """Time from start after which the signal stays within tolerance (relative) of its final value.

    The final value is the mean over the last share tail of the record. A signal that is still
    outside the band inside that tail has not settled, so it raises.
    """
    time, signal = _arrays(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")
    tail_start = time[-1] - tail * (time[-1] - time[0])
    if tail_start <= start:
        raise MeasureError("the start lies in the last part of the record, which gives the final value")
    final = _time_mean(time, signal, tail_start, time[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    band = tolerance * abs(final)

    # last sample outside the band
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1 or time[last + 1] >= tail_start:
        raise MeasureError(f"the signal never settles within {tolerance:.0%} of {final:.6g} before the last part of the record")

    # entry into the band, between the last sample outside and the next
    edge = final + np.sign(signal[last] - final) * band
    share = (edge - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def _time_mean(time, signal, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))
