import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import VDD, step, write

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 1 / 32768


def post(script, folder, *arguments, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


# start-up

def startup_case(folder, tau=0.3e-6, edge=1e-6, final=0.0537, stop=12e-6, injector=2e-14):
    time = np.union1d(np.linspace(0, stop, 60001), [edge - 0.5e-9, edge + 0.5e-9])
    vr1 = np.where(time < edge, 0.0, final * (1 - np.exp(-(time - edge) / tau)))
    current = np.where(time < edge + 4 * tau, 2e-5, injector)
    write(folder / "startup.dat", {"time": time, "pwrup": step(time, [edge]), "vr1": vr1, "injector": current})


def test_startup_settling(tmp_path):
    startup_case(tmp_path)
    code, figures = post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(50), abs=2e-3)


def test_startup_injector_current(tmp_path):
    startup_case(tmp_path, injector=-4e-13)
    code, figures = post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["injector_pa"] == pytest.approx(0.4, abs=0.02)


def test_startup_injector_left_on(tmp_path):
    startup_case(tmp_path, injector=3e-12)
    code, figures = post("startup_post.py", tmp_path)
    assert code != 0
    assert figures["injector_pa"] == pytest.approx(3.0, abs=0.02)


def test_startup_from_the_pwrup_edge(tmp_path):
    startup_case(tmp_path, edge=2.5e-6, final=-0.04, tau=0.5e-6)
    code, figures = post("startup_post.py", tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(50), abs=2e-3)


@pytest.mark.parametrize("case", ["absent", "no vr1", "no injector", "no edge", "never settles", "no vdd"])
def test_startup_failures(tmp_path, case):
    time = np.linspace(0, 10e-6, 10001)
    vdd = VDD
    if case == "no vr1":
        write(tmp_path / "startup.dat", {"time": time, "pwrup": step(time, [1e-6]), "vi": time})
    elif case == "no injector":
        write(tmp_path / "startup.dat", {"time": time, "pwrup": step(time, [1e-6]), "vr1": np.ones_like(time)})
    elif case == "no edge":
        write(tmp_path / "startup.dat", {"time": time, "pwrup": np.zeros_like(time), "vr1": np.ones_like(time),
                                          "injector": np.zeros_like(time)})
    elif case == "never settles":
        write(tmp_path / "startup.dat", {"time": time, "pwrup": step(time, [1e-6]), "vr1": time * 1e4,
                                          "injector": np.zeros_like(time)})
    elif case == "no vdd":
        startup_case(tmp_path)
        vdd = ""
    code, figures = post("startup_post.py", tmp_path, vdd=vdd)
    assert code != 0
    assert "settle_us" not in figures


# counts

def count_case(folder, count, osc_hz, chop_rises, done_edges=(), gate=(), stop=None, bits=None, other_hz=None):
    """OSC runs at osc_hz inside the count window and at other_hz elsewhere. CHOP is high for one clock
    period from each of chop_rises; DONE and GATE toggle at each of their edges."""
    stop = stop or max([*chop_rises, *done_edges, *gate]) + 5e-6
    other_hz = other_hz or 0.9 * osc_hz
    windows = [(rise, rise + 2 * CLOCK) for rise in chop_rises[-1:]] + list(zip(gate[0::2], gate[1::2]))
    rises, time = [], 0.3e-6
    while time < stop - 1e-6:
        rises.append(time)
        time += 1 / (osc_hz if any(start <= time < end for start, end in windows) else other_hz)
    rises = np.array(rises)
    osc_edges = np.sort(np.concatenate([rises, rises + 0.2 / osc_hz]))
    chop_edges = sorted([*chop_rises, *(rise + CLOCK for rise in chop_rises)])
    every = np.concatenate([osc_edges, chop_edges, done_edges, gate])
    time = np.union1d(np.linspace(0, stop, 20001), np.concatenate([every - 0.5e-9, every + 0.5e-9]))
    time = time[(time >= 0) & (time <= stop)]
    columns = {"time": time, "osc": step(time, osc_edges), "chop": step(time, [edge for edge in chop_edges if edge < stop]),
               "gate": step(time, gate), "done": step(time, done_edges)}
    bits = bits or {}
    for bit in range(12):
        columns[f"count{bit}"] = np.full_like(time, bits.get(bit, VDD * ((count >> bit) & 1)))
    write(folder / "count.dat", columns)


def test_conversion_count_error(tmp_path):
    count_case(tmp_path, 189, 3.1e6, [40e-6], [40e-6 + 2.5 * CLOCK])
    code, figures = post("count_post.py", tmp_path, "--mode", "conversion")
    assert code == 0
    assert figures["count"] == 189
    assert figures["freq_mhz"] == pytest.approx(3.1, rel=1e-6)
    assert figures["count_error"] == pytest.approx(abs(189 - 3.1e6 * 2 * CLOCK), abs=1e-3)


def test_conversion_count_error_below_and_above(tmp_path):
    for count in (188, 190):
        count_case(tmp_path, count, 3.1e6, [40e-6], [40e-6 + 2.5 * CLOCK])
        code, figures = post("count_post.py", tmp_path, "--mode", "conversion")
        assert code == 0
        assert figures["count_error"] == pytest.approx(abs(count - 3.1e6 * 2 * CLOCK), abs=1e-3)


def test_conversion_takes_the_last_chop_rise_before_done(tmp_path):
    first, second = 40e-6, 40e-6 + 4 * CLOCK
    count_case(tmp_path, 0b1001_0110_1100, 3.2e6, [first, second], [first + 2.5 * CLOCK, second - 1e-6, second + 2.5 * CLOCK])
    code, figures = post("count_post.py", tmp_path, "--mode", "conversion")
    assert code == 0
    assert figures["count"] == 0b1001_0110_1100
    assert figures["window_us"] == pytest.approx(2e6 * CLOCK, abs=1e-6)


def test_testmode_count_error(tmp_path):
    count_case(tmp_path, 31, 3.1e6, [], gate=[20e-6, 30e-6])
    code, figures = post("count_post.py", tmp_path, "--mode", "testmode")
    assert code == 0
    assert figures["count_error"] == pytest.approx(0.0, abs=1e-3)
    count_case(tmp_path, 30, 3.1e6, [], gate=[5e-6, 10e-6, 20e-6, 30e-6])
    code, figures = post("count_post.py", tmp_path, "--mode", "testmode")
    assert code == 0
    assert figures["window_us"] == pytest.approx(10, rel=1e-6)
    assert figures["count_error"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("case", ["no done", "no chop", "no osc", "mid bit", "short", "no gate", "absent", "no mode"])
def test_count_failures(tmp_path, case):
    mode = "testmode" if case == "no gate" else "conversion"
    if case == "no done":
        count_case(tmp_path, 189, 3.1e6, [40e-6], [])
    elif case == "no chop":
        count_case(tmp_path, 189, 3.1e6, [], [100e-6])
    elif case == "no osc":
        count_case(tmp_path, 189, 1e3, [40e-6], [40e-6 + 2.5 * CLOCK])
    elif case == "mid bit":
        count_case(tmp_path, 189, 3.1e6, [40e-6], [40e-6 + 2.5 * CLOCK], bits={4: VDD / 2})
    elif case == "short":
        count_case(tmp_path, 189, 3.1e6, [40e-6], [41e-6], stop=60e-6)
    elif case == "no gate":
        count_case(tmp_path, 31, 3.1e6, [], [50e-6])
    elif case == "no mode":
        count_case(tmp_path, 189, 3.1e6, [40e-6], [40e-6 + 2.5 * CLOCK])
    arguments = () if case == "no mode" else ("--mode", mode)
    code, figures = post("count_post.py", tmp_path, *arguments)
    assert code != 0
    assert "count_error" not in figures
