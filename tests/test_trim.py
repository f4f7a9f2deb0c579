import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import Curve, MeasureError, trim, worst

TEMPS = [-40, -10, 10, 27, 45, 70, 100, 125]
# 0.005 (T - 27) - 1e-5 (T - 27)**2 written out in powers of T
CURVE = Curve([-0.135 - 1e-5 * 27**2, 0.005 + 2e-5 * 27, -1e-5], 3e6)


def sample(gain, shifts):
    """A part whose frequency is gain times the typical one at a temperature shifted by shifts (C)."""
    return [gain * float(CURVE.frequency(temp + shift)) for temp, shift in zip(TEMPS, shifts)]


def test_gain_alone_is_trimmed_away():
    freqs = sample(1.1, [0] * 8)
    result = trim(CURVE, TEMPS, freqs, 1.1 * 3e6)
    assert result.gain == pytest.approx(1.1, rel=1e-12)
    assert result.trim_error_c == pytest.approx(0, abs=1e-6)
    expected = [CURVE.temperature_of(freq, margin=math.inf) - temp for temp, freq in zip(TEMPS, freqs)]
    assert result.untrimmed_errors == pytest.approx(expected, abs=1e-9)
    assert min(result.untrimmed_errors) > 15


def test_errors_follow_the_shift():
    shifts = [0.5, 0.2, 0.1, 0.0, -0.3, -0.8, -1.5, -2.5]
    result = trim(CURVE, TEMPS, sample(0.9, shifts), 0.9 * 3e6)
    assert result.trimmed_errors == pytest.approx(shifts, abs=1e-6)
    assert result.trim_error_c == pytest.approx(2.5, abs=1e-6)


def test_trim_point_sets_the_gain():
    freqs = sample(1.0, [0] * 8)
    result = trim(CURVE, TEMPS, freqs, 1.02 * 3e6)
    assert result.gain == pytest.approx(1.02, rel=1e-12)
    assert result.trimmed_errors[3] == pytest.approx(-math.log(1.02) / 0.005, abs=0.1)
    assert result.untrimmed_errors[3] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("errors, expected", [([0.5, -1.5], 1.5), ([-1.5, 0.5], 1.5), ([1.5, -0.5], 1.5),
                                              ([-0.5, 1.5], 1.5), ([0.2, 3.0, -1.0], 3.0), ([-3.0, 0.2, 1.0], 3.0)])
def test_worst_is_largest_magnitude(errors, expected):
    assert worst(errors) == expected


def test_worst_over_temperatures_in_both_orders():
    first = trim(CURVE, TEMPS, sample(1.0, [1.0, 0, 0, 0, 0, 0, 0, -2.0]), 3e6)
    second = trim(CURVE, TEMPS, sample(1.0, [-2.0, 0, 0, 0, 0, 0, 0, 1.0]), 3e6)
    assert first.trim_error_c == pytest.approx(2.0, abs=1e-6)
    assert second.trim_error_c == pytest.approx(2.0, abs=1e-6)


def test_failures():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])
    with pytest.raises(MeasureError):
        trim(CURVE, TEMPS, sample(1.0, [0] * 8)[:-1], 3e6)
    with pytest.raises(MeasureError):
        trim(CURVE, TEMPS, sample(1.0, [0] * 8), 0.0)
    with pytest.raises(MeasureError):
        trim(CURVE, TEMPS, sample(1.0, [0] * 7 + [30.0]), 3e6)
    assert np.isfinite(trim(CURVE, TEMPS, sample(1.0, [0] * 7 + [30.0]), 3e6, margin=40).trim_error_c)
