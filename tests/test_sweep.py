import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, read_wrdata
from peltick_measure.sweep import Run, Timing, check_log, deck, design_hz, measure, probes, simulate

CASES = Path(__file__).resolve().parent / "cases"
TIMING = Timing()


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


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
    sweep = simulate(tmp_path, runs, [include], probe="@r.xdut.rprobe[resistance]")
    for run in runs:
        point = sweep[run.name]
        low = 3e6 * (1 + 0.005 * (run.temp - 27))
        assert point.low_hz == pytest.approx(low, rel=1e-4)
        assert point.high_hz == pytest.approx(1.01 * low, rel=1e-4)
        assert point.probe == 1e6
    assert sweep.notes == []
    assert sweep.cpu_seconds > 0
    assert (tmp_path / "sweep.log").is_file()


def test_simulate_fails_on_a_broken_circuit(tmp_path):
    runs = [Run("trim", 27, 1.8)]
    with pytest.raises(MeasureError):
        simulate(tmp_path, runs, [f'.include "{tmp_path / "absent.spice"}"'])
