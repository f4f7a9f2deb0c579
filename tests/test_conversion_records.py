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
sys.path.insert(0, str(ROOT / "review"))

import noise  # noqa: E402
from conversion_table import TableError, worst  # noqa: E402

from peltick_measure import MeasureError, load_curve  # noqa: E402

CLOCK = 1 / 32768
START = 20e-6


def oscillator(high_hz, low_hz, phase=0.3):
    """Rising and falling OSC edges: high_hz while CHOP is high, low_hz after, 1.5 MHz before."""
    edges, now = [], START - 3e-6 + phase / 1.5e6
    stop = START + 2 * CLOCK + 2e-6
    while now < stop:
        freq = 1.5e6 if now < START else high_hz if now < START + CLOCK else low_hz
        edges += [now, now + 0.5 / freq]
        now += 1 / freq
    return edges


def conversion_case(folder, high_hz, low_hz, count, drop=None):
    edges = oscillator(high_hz, low_hz)
    stop = START + 2 * CLOCK + 3e-6
    marks = np.concatenate([[edge - 0.5e-9, edge + 0.5e-9] for edge in edges])
    time = np.union1d(np.linspace(0, stop, 20001), marks[marks < stop])
    columns = {"time": time, "osc": step(time, edges), "chop": step(time, [START, START + CLOCK]),
               "done": step(time, [START + 2 * CLOCK + 1e-6])}
    for bit in range(12):
        columns[f"count{bit}"] = np.full_like(time, VDD * ((count >> bit) & 1))
    if drop:
        del columns[drop]
    write(folder / "count.dat", columns)


def settled_post(folder, temp="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=temp)
    done = subprocess.run([sys.executable, str(ROOT / "review" / "conversion_settled.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    return done.returncode, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def slope_at(temp):
    curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")
    return float(np.log(curve.frequency(temp + 0.01) / curve.frequency(temp - 0.01)) / 0.02)


# conversion_settled

@pytest.mark.parametrize("high_hz, low_hz, count", [(2.0e6, 2.6e6, 141), (2.6e6, 2.0e6, 139)])
def test_settled_states_in_both_orders(tmp_path, high_hz, low_hz, count):
    conversion_case(tmp_path, high_hz, low_hz, count)
    code, figures = settled_post(tmp_path)
    assert code == 0
    assert figures["f_high_mhz"] == pytest.approx(high_hz / 1e6, rel=1e-5)
    assert figures["f_low_mhz"] == pytest.approx(low_hz / 1e6, rel=1e-5)
    expected = (high_hz + low_hz) * CLOCK
    assert figures["expected_count"] == pytest.approx(expected, rel=1e-5)
    assert figures["count"] == count
    assert figures["count_error"] == pytest.approx(count - expected, abs=1e-3)
    assert figures["error_c"] == pytest.approx((count - expected) / expected / slope_at(27), rel=1e-3)
    assert abs(figures["high_drift_ppm"]) < 50 and abs(figures["low_drift_ppm"]) < 50


def test_settled_slope_follows_temperature(tmp_path):
    conversion_case(tmp_path, 2.0e6, 2.6e6, 141)
    _, warm = settled_post(tmp_path, "27")
    _, cold = settled_post(tmp_path, "-40")
    assert warm["count_error"] == cold["count_error"]
    assert cold["error_c"] / warm["error_c"] == pytest.approx(slope_at(27) / slope_at(-40), rel=1e-3)


@pytest.mark.parametrize("case", ["absent", "no osc", "garbled", "no temp"])
def test_settled_failures(tmp_path, case):
    if case == "no osc":
        conversion_case(tmp_path, 2.0e6, 2.6e6, 141, drop="osc")
    elif case == "garbled":
        conversion_case(tmp_path, 2.0e6, 2.6e6, 141)
        text = (tmp_path / "count.dat").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (tmp_path / "count.dat").write_text("\n".join(text) + "\n")
    elif case == "no temp":
        conversion_case(tmp_path, 2.0e6, 2.6e6, 141)
    code, figures = settled_post(tmp_path, "" if case == "no temp" else "27")
    assert code != 0
    assert "count_error" not in figures


# conversion_table

def rows(*errors):
    return [("tt", str(index), {"count_error": error}) for index, error in enumerate(errors)]


def test_table_worst_in_both_orders():
    assert worst(rows(0.2, -0.7), "count_error")[1] == "1"
    assert worst(rows(-0.7, 0.2), "count_error")[1] == "0"


def test_table_missing_run(tmp_path):
    from conversion_table import runs
    (tmp_path / "spec" / "conversion_settled" / "tt").mkdir(parents=True)
    with pytest.raises(TableError):
        runs(tmp_path)


# noise

def test_rms_of_white_noise():
    freq = np.geomspace(1, 1e9, 181)
    density = np.full_like(freq, 10e-9)
    assert noise.rms(freq, density, 10, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-3)


def test_window_bandwidth():
    # a continuous average over L has a noise bandwidth of 1 / (2 L)
    freq = np.geomspace(1e-2, 1e9, 221)
    density = np.full_like(freq, 1.0)
    length = 2 * CLOCK
    assert noise.rms(freq, density, weight=noise.window(length)) ** 2 == pytest.approx(1 / (2 * length), rel=2e-3)


def test_sampled_mean_of_white_noise():
    # N samples of noise that is white up to B, B far above the sample rate, average to sigma / sqrt(N)
    period, count, band = 1 / 2.5e6, 150, 5e8
    freq = np.geomspace(1, band, 201)
    density = np.full_like(freq, 1.0)
    mean = noise.rms(freq, density, weight=noise.sampled(count, period))
    assert mean == pytest.approx(math.sqrt(band / count), rel=0.02)


def test_density_at_a_frequency():
    freq = np.geomspace(1, 1e6, 121)
    density = 1e-6 / np.sqrt(freq)
    assert noise.at(freq, density, 100) == pytest.approx(1e-7, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.at(freq, density, 1e7)


def test_noise_missing_spectrum(tmp_path):
    curve, _, _, _ = load_curve(ROOT / "model" / "typical_curve.csv")
    (tmp_path / "run.log").write_text("iptat_ua = 1.6\nvctat_v = 0.69\nrcheck_ohm = 8500\nsecond_v = 0.9\n")
    with pytest.raises(MeasureError):
        noise.estimate(tmp_path, VDD, 27.0, curve)


def test_noise_negative_density(tmp_path):
    freq = np.geomspace(1e3, 1e4, 11)
    write(tmp_path / "noise_rcheck.dat", {"frequency": freq, "onoise": np.full_like(freq, -1e-8)})
    with pytest.raises(MeasureError):
        noise.spectrum(tmp_path, "rcheck")


def test_noise_missing_figure_in_log(tmp_path):
    (tmp_path / "run.log").write_text("iptat_ua = 1.6\n")
    with pytest.raises(MeasureError):
        noise.logged(tmp_path, ["iptat_ua", "vctat_v"])
