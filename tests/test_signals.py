import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import (MeasureError, count_rising, crossings, first_edge, frequency, last_edge,
                             settling_time, value_at)

VDD = 1.8


def pulses(freq, duty, delay, stop, edge=1e-9):
    """A trapezoid wave with rises starting at delay + k / freq, sampled at its corners and between."""
    period = 1 / freq
    corners = []
    start = delay
    while start + period <= stop:
        corners += [(start, 0), (start + edge, VDD), (start + duty * period, VDD), (start + duty * period + edge, 0)]
        start += period
    time = np.array([0.0] + [point[0] for point in corners] + [stop])
    value = np.array([0.0] + [point[1] for point in corners] + [0.0])
    fine = np.linspace(0, stop, 20001)
    grid = np.union1d(time, fine)
    return grid, np.interp(grid, time, value)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25).tolist() == [0.25]
    assert crossings(time, value, 0.25, rising=False).tolist() == [1.75]


def test_rising_and_falling_edges_of_a_pulse_train():
    time, value = pulses(3e6, 0.3, 100e-9, 3e-6)
    rises, falls = crossings(time, value, VDD / 2), crossings(time, value, VDD / 2, rising=False)
    expected = 100e-9 + np.arange(len(rises)) / 3e6 + 0.5e-9
    assert len(rises) == 8
    assert np.allclose(rises, expected, rtol=0, atol=1e-15)
    assert np.allclose(falls, expected + 0.3 / 3e6, rtol=0, atol=1e-15)


def test_frequency_and_count():
    time, value = pulses(3.2e6, 0.1, 37e-9, 4e-6)
    assert frequency(time, value, VDD / 2, 0, 4e-6) == pytest.approx(3.2e6, rel=1e-9)
    assert frequency(time, value, VDD / 2, 1e-6, 2.5e-6, min_periods=3) == pytest.approx(3.2e6, rel=1e-9)
    assert count_rising(time, value, VDD / 2, 0, 1e-6) == 4
    assert count_rising(time, value, VDD / 2, 1e-6, 4e-6) == 8


def test_frequency_needs_its_periods():
    time, value = pulses(3e6, 0.5, 0, 4e-6)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2, 0, 1e-6, min_periods=4)
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(value), VDD / 2, 0, 4e-6)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2, 2e-6, 1e-6)


def test_first_and_last_edges():
    time, value = pulses(1e6, 0.5, 0.2e-6, 5e-6)
    assert first_edge(time, value, VDD / 2) == pytest.approx(0.2005e-6, abs=1e-15)
    assert last_edge(time, value, VDD / 2) == pytest.approx(3.2005e-6, abs=1e-15)
    assert last_edge(time, value, VDD / 2, before=2e-6) == pytest.approx(1.2005e-6, abs=1e-15)
    assert first_edge(time, value, VDD / 2, rising=False, after=1e-6) == pytest.approx(1.7005e-6, abs=1e-15)
    with pytest.raises(MeasureError):
        first_edge(time, value, 2.0)
    assert value_at(time, value, 0.5e-6) == VDD
    with pytest.raises(MeasureError):
        value_at(time, value, 6e-6)


def exponential(start, final, initial, tau, stop, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(0.0, 0.05), (0.2, 0.05), (0.0, -0.05), (-0.2, -0.05)])
def test_settling_of_an_exponential(initial, final):
    tau, start = 0.2e-6, 1e-6
    time, value = exponential(start, final, initial, tau, 12e-6, 240001)
    expected = tau * math.log(abs(initial - final) / (0.02 * abs(final)))
    assert settling_time(time, value, start) == pytest.approx(expected, rel=2e-4)


def test_settling_counts_from_the_given_edge():
    time, value = exponential(1e-6, 0.05, 0.0, 0.2e-6, 12e-6)
    first = settling_time(time, value, 1e-6)
    assert settling_time(time, value, 1.5e-6) == pytest.approx(first - 0.5e-6, rel=1e-9)


def test_settling_waits_for_the_last_excursion():
    time, value = exponential(1e-6, 0.05, 0.0, 0.1e-6, 12e-6, 120001)
    value = value + np.where((time > 4e-6) & (time < 4.5e-6), 0.01, 0.0)
    assert settling_time(time, value, 1e-6) == pytest.approx(3.5e-6, abs=1e-9)


def test_settled_signal_gives_zero():
    time = np.linspace(0, 10e-6, 1001)
    assert settling_time(time, np.full_like(time, 0.5), 1e-6) == 0.0


@pytest.mark.parametrize("case", ["ramp", "zero", "late start", "outside"])
def test_settling_failures(case):
    time = np.linspace(0, 10e-6, 1001)
    if case == "ramp":
        with pytest.raises(MeasureError, match="never settles"):
            settling_time(time, time * 1e5, 1e-6)
    elif case == "zero":
        with pytest.raises(MeasureError):
            settling_time(time, np.zeros_like(time), 1e-6)
    elif case == "late start":
        with pytest.raises(MeasureError):
            settling_time(time, np.ones_like(time), 9.5e-6)
    else:
        with pytest.raises(MeasureError):
            settling_time(time, np.ones_like(time), 11e-6)


def test_garbled_signals_fail():
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
