import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import write

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, read_wrdata
from peltick_measure.sweep import (Point, Run, Timing, check_log, check_settled, deck, design_hz, drift, measure,
                                   probes, simulate, worst_drift)

CASES = Path(__file__).resolve().parent / "cases"
TIMING = Timing()


def oscillator(run, low_hz, high_hz, extra=(), stop=None, toggle=None, vdd=1.8):
    """OSC pulses at low_hz before the CHOP toggle and high_hz after it; extra holds (start, stop, freq) spans."""
    stop = TIMING.stop(run.temp) if stop is None else stop
    toggle = TIMING.toggle(run.temp) if toggle is None else toggle
    spans = sorted([*extra, (0.0, toggle, low_hz), (toggle, stop, high_hz)])
    corners, time = [(0.0, 0.0)], 0.0
    while True:
        freq = next(freq for start, end, freq in reversed(spans) if start <= time)
        period = 1 / freq
        if time + period > stop:
            break
        corners += [(time + 1e-10, 0.0), (time + 2e-10, vdd), (time + period / 2, vdd), (time + period / 2 + 1e-10, 0.0)]
        time += period
    corners.append((stop, 0.0))
    time = np.array([point[0] for point in corners])
    osc = np.array([point[1] for point in corners])
    grid = np.union1d(time, np.linspace(0, stop, 4001))
    chop = np.interp(grid, [0, toggle, toggle + 1e-9, stop], [0, 0, vdd, vdd])
    return {"time": grid, "v(osc)": np.interp(grid, time, osc), "v(chop)": chop}


def test_design_frequencies():
    assert design_hz(-40) == pytest.approx(2.0e6)
    assert design_hz(27) == pytest.approx(3.0e6)
    assert design_hz(125) == pytest.approx(4.5e6)
    assert 2.0e6 < design_hz(0) < 3.0e6
    assert design_hz(-50) < 2.0e6 and design_hz(135) > 4.5e6


def test_timing_leaves_room_for_the_periods():
    for temp in (-40, 27, 125):
        counting = TIMING.stop(temp) - TIMING.toggle(temp) - TIMING.settle_toggle
        assert TIMING.periods + 1 <= counting * TIMING.slowest * design_hz(temp) < TIMING.periods + 1.01
        assert counting * 1e9 == pytest.approx(round(counting * 1e9), abs=1e-6)
        assert TIMING.toggle(temp) - TIMING.settle_start == pytest.approx(counting)
    assert TIMING.stop(-40) > TIMING.stop(125)
    assert TIMING.least >= 2 and TIMING.periods >= 2 * TIMING.least


def test_deck_runs_each_temperature_in_order():
    runs = [Run("trim", 27, 1.8), Run("at_m40c", -40, 1.7), Run("at_125c", 125, 1.7)]
    text = deck(runs, ['.include "header.spice"'], TIMING, probe="@m.xdut.xm1.msky130_fd_pr__pfet_01v8[delvto]")
    assert "set num_threads=1" in text
    assert re.findall(r"option temp=(\S+)", text) == ["27", "-40", "125"]
    assert re.findall(r"alter vana dc=(\S+)", text) == ["1.8", "1.7", "1.7"]
    assert re.findall(r"alter @vpwrup\[pulse\] = \[ 0 (\S+) 1e-07 ", text) == ["1.8", "1.7", "1.7"]
    assert "xpwrup pwrup_in 0 0 vlogic vlogic pwrup sky130_fd_sc_hd__buf_2" in text
    assert re.findall(r"wrdata (\S+) v\(osc\) v\(chop\)", text) == ["trim.dat", "at_m40c.dat", "at_125c.dat"]
    assert len(re.findall(r"(?m)^tran ", text)) == 3
    assert len(re.findall(r"(?m)^x\w+ .* sky130_fd_sc_hd__buf_2$", text)) == 2
    assert "xdut vdd 0 pwrup chop osc peltick_analog" in text
    assert text.count("print probe_") == 3
    assert text.index(".control") < text.index("tran") < text.index(".endc")
    with pytest.raises(MeasureError):
        deck([Run("a", 27, 1.8), Run("a", 45, 1.8)], [], TIMING)
    with pytest.raises(MeasureError):
        Run("at -40", -40, 1.8)


def test_each_chop_state_is_measured_after_settling(tmp_path):
    run = Run("at_m40c", -40, 1.8)
    toggle = TIMING.toggle(-40)
    # start-up and the toggle transient run at other frequencies and must be skipped
    extra = [(0.0, 1.5e-6, 6e6), (toggle, toggle + 1.2e-6, 1e6)]
    path = write(tmp_path / "at_m40c.dat", oscillator(run, 2.0e6, 2.1e6, extra))
    point = measure(read_wrdata(path, ["osc", "chop"]), run, TIMING)
    assert point.low_hz == pytest.approx(2.0e6, rel=1e-6)
    assert point.high_hz == pytest.approx(2.1e6, rel=1e-6)
    assert point.freq_hz == pytest.approx(2.05e6, rel=1e-6)
    assert point.offset == pytest.approx(0.1e6 / 2.05e6, rel=1e-5)
    assert abs(point.low_drift) < 1e-6 and abs(point.high_drift) < 1e-6
    check_settled([point], TIMING.drift_limit)

    swapped = write(tmp_path / "swapped.dat", oscillator(run, 2.1e6, 2.0e6, extra))
    point = measure(read_wrdata(swapped, ["osc", "chop"]), run, TIMING)
    assert point.low_hz == pytest.approx(2.1e6, rel=1e-6)
    assert point.offset < 0


def test_a_state_at_the_slowest_share_is_measured(tmp_path):
    run = Run("at_27c", 27, 1.8)
    path = write(tmp_path / "slow.dat", oscillator(run, 3e6, 2.5e6))
    point = measure(read_wrdata(path, ["osc", "chop"]), run, TIMING)
    assert point.high_hz == pytest.approx(2.5e6, rel=1e-6)
    assert point.counted >= TIMING.least


@pytest.mark.parametrize("case", ["short", "no toggle", "late toggle", "slow", "two toggles"])
def test_measure_failures(tmp_path, case):
    run = Run("at_27c", 27, 1.8)
    columns = oscillator(run, 3e6, 3e6)
    if case == "short":
        columns = oscillator(run, 3e6, 3e6, stop=TIMING.stop(27) - 0.5e-6)
    elif case == "no toggle":
        columns["v(chop)"] = np.zeros_like(columns["time"])
    elif case == "late toggle":
        columns = oscillator(run, 3e6, 3e6, toggle=TIMING.toggle(27) + 0.3e-6)
    elif case == "slow":
        columns = oscillator(run, 3e6, 0.8e6)
    else:
        time = columns["time"]
        columns["v(chop)"] = np.where((time > TIMING.toggle(27)) & (time < TIMING.toggle(27) + 0.5e-6), 1.8, 0.0)
    path = write(tmp_path / "case.dat", columns)
    with pytest.raises(MeasureError):
        measure(read_wrdata(path, ["osc", "chop"]), run, TIMING)


RUNS = [Run("trim", 27, 1.8), Run("at_m40c", -40, 1.8)]


def test_clean_log_passes():
    text = (CASES / "ngspice_ok.log").read_text()
    assert check_log(text, RUNS) == []
    assert probes(text, RUNS) == {"trim": -4.15697e-4, "at_m40c": -4.15697e-4}


@pytest.mark.parametrize("name", ["ngspice_timestep.log", "ngspice_one_temp.log", "ngspice_fallback.log"])
def test_bad_logs_fail(name):
    with pytest.raises(MeasureError):
        check_log((CASES / name).read_text(), RUNS)


def test_missing_probe_fails():
    with pytest.raises(MeasureError):
        probes((CASES / "ngspice_ok.log").read_text(), RUNS + [Run("at_125c", 125, 1.8)])


def test_simulate_an_ideal_oscillator(tmp_path):
    runs = [Run("trim", 27, 1.8), Run("at_m40c", -40, 1.7), Run("at_125c", 125, 1.7)]
    include = f'.include "{CASES / "ideal_analog.spice"}"'
    # The stand-in's edges have no time-step control, so a 1 ns step keeps them to a few ppm.
    timing = dataclasses.replace(TIMING, step=1e-9)
    sweep = simulate(tmp_path, runs, [include], timing, probe="@r.xdut.rprobe[resistance]")
    for run in runs:
        point = sweep[run.name]
        low = 3e6 * (1 + 0.005 * (run.temp - 27))
        assert point.low_hz == pytest.approx(low, rel=1e-4)
        assert point.high_hz == pytest.approx(1.01 * low, rel=1e-4)
        assert point.probe == 1e6
        assert point.counted >= timing.periods
    assert abs(sweep.settling()[0]) < 1e-5
    assert sweep.notes == []
    assert sweep.cpu_seconds > 0
    assert (tmp_path / "sweep.log").is_file()


def test_simulate_fails_on_a_broken_circuit(tmp_path):
    runs = [Run("trim", 27, 1.8)]
    with pytest.raises(MeasureError):
        simulate(tmp_path, runs, [f'.include "{tmp_path / "absent.spice"}"'])


def edges_at(*spans):
    """Rising edges for (periods, freq) spans, one after another from 0 s."""
    edges = [0.0]
    for periods, freq in spans:
        edges += [edges[-1] + (index + 1) / freq for index in range(periods)]
    return np.array(edges)


def test_drift_compares_the_last_half_with_the_first():
    assert drift(edges_at((3, 2.0e6), (3, 2.1e6))) == pytest.approx(0.1 / 2.05, rel=1e-9)
    assert drift(edges_at((3, 2.1e6), (3, 2.0e6))) == pytest.approx(-0.1 / 2.05, rel=1e-9)
    assert drift(edges_at((2, 2.0e6), (2, 2.0e6))) == pytest.approx(0, abs=1e-12)
    # with an odd count the middle period is left out
    assert drift(edges_at((2, 2.0e6), (1, 9e6), (2, 2.1e6))) == pytest.approx(0.1 / 2.05, rel=1e-9)
    assert drift(edges_at((1, 3e6), (1, 3.3e6))) == pytest.approx(0.3 / 3.15, rel=1e-9)


@pytest.mark.parametrize("edges", [[0.0, 1e-6], [0.0], [], [0.0, 1e-6, math.nan], [0.0, 2e-6, 1e-6, 3e-6],
                                   [0.0, 1e-6, 1e-6]])
def test_drift_needs_two_halves_of_rising_edges(edges):
    with pytest.raises(MeasureError):
        drift(edges)


@pytest.mark.parametrize("state", ["low", "high"])
@pytest.mark.parametrize("step", [1.004, 1 / 1.004])
def test_a_drifting_state_fails_the_bound(tmp_path, state, step):
    run = Run("at_m40c", -40, 1.8)
    toggle = TIMING.toggle(-40)
    start, stop = (TIMING.settle_start, toggle) if state == "low" else (toggle + TIMING.settle_toggle, TIMING.stop(-40))
    middle = (start + stop) / 2
    # the frequency steps by 0.4% halfway through the counted window
    extra = [(middle, toggle if state == "low" else TIMING.stop(-40), 2.0e6 * step)]
    if state == "low":
        extra.append((toggle, TIMING.stop(-40), 2.0e6))
    path = write(tmp_path / "drift.dat", oscillator(run, 2.0e6, 2.0e6, extra))
    point = measure(read_wrdata(path, ["osc", "chop"]), run, TIMING)
    moved, settled = (point.low_drift, point.high_drift) if state == "low" else (point.high_drift, point.low_drift)
    assert 0.002 < abs(moved) < 0.0041
    assert math.copysign(1, moved) == math.copysign(1, step - 1)
    assert abs(settled) < 1e-6
    assert worst_drift([point]) == (moved, "at_m40c", state)
    with pytest.raises(MeasureError, match=f"CHOP {state}"):
        check_settled([point], TIMING.drift_limit)


def point_with(name, low, high):
    return Point(Run(name, 27, 1.8), 3e6, 3e6, 4, low_drift=low, high_drift=high)


def test_the_worst_drift_is_picked_in_either_order():
    small, large = point_with("at_27c", 1e-4, -2e-4), point_with("at_m40c", -1e-5, 6e-4)
    assert worst_drift([small, large]) == (6e-4, "at_m40c", "high")
    assert worst_drift([large, small]) == (6e-4, "at_m40c", "high")
    # size, not sign, decides
    negative = point_with("at_125c", -7e-4, 1e-5)
    assert worst_drift([large, negative]) == (-7e-4, "at_125c", "low")
    assert worst_drift([negative, large]) == (-7e-4, "at_125c", "low")
    assert worst_drift([point_with("trim", 3e-4, -1e-4)]) == (3e-4, "trim", "low")
    assert worst_drift([point_with("trim", 1e-4, -3e-4)]) == (-3e-4, "trim", "high")


def test_the_bound_is_a_share():
    limit = TIMING.drift_limit
    check_settled([point_with("trim", 0.9 * limit, -0.9 * limit)], limit)
    for low, high in ((1.1 * limit, 0.0), (0.0, -1.1 * limit), (2 * limit, 2 * limit)):
        with pytest.raises(MeasureError):
            check_settled([point_with("trim", low, high)], limit)


@pytest.mark.parametrize("drifts", [(math.nan, 0.0), (0.0, math.nan), (math.inf, 0.0)])
def test_a_missing_drift_fails(drifts):
    with pytest.raises(MeasureError):
        check_settled([point_with("at_27c", 0.0, 0.0), point_with("trim", *drifts)], TIMING.drift_limit)


def test_no_points_fail():
    with pytest.raises(MeasureError):
        check_settled([], TIMING.drift_limit)


def test_a_garbled_record_fails(tmp_path):
    run = Run("at_27c", 27, 1.8)
    columns = oscillator(run, 3e6, 3e6)
    columns["v(osc)"][len(columns["v(osc)"]) // 2] = math.nan
    path = write(tmp_path / "garbled.dat", columns)
    with pytest.raises(MeasureError):
        measure(read_wrdata(path, ["osc", "chop"]), run, TIMING)
