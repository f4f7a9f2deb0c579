import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import Curve, MeasureError, fit_curve, load_curve, save_curve

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = [-40, -28, -18, 0, 18, 35, 53, 62, 80, 90, 108, 117, 125]


def typical(temp, slope=0.005, bend=-1e-5, cube=0.0):
    offset = np.asarray(temp, dtype=float) - 27
    return 3e6 * np.exp(slope * offset + bend * offset**2 + cube * offset**3)


def test_fit_recovers_a_quadratic():
    curve, residual = fit_curve(TEMPS, typical(TEMPS))
    assert curve.degree == 2
    assert residual < 1e-6
    assert curve.reference_hz == pytest.approx(3e6, rel=1e-12)
    for temp in (-40, -10, 10, 27, 45, 70, 100, 125):
        assert curve.log_ratio(temp) == pytest.approx(0.005 * (temp - 27) - 1e-5 * (temp - 27) ** 2, abs=1e-12)
        assert curve.temperature_of(typical(temp)) == pytest.approx(temp, abs=1e-6)


def test_reading_scales_with_gain():
    curve, _ = fit_curve(TEMPS, typical(TEMPS))
    assert curve.temperature_of(2 * typical(45), gain=2) == pytest.approx(45, abs=1e-6)
    assert curve.temperature_of(typical(45), gain=1.02) < 45 - 3
    assert curve.temperature_of(typical(45) * 1.02) > 45 + 3


def test_fit_raises_its_degree_for_a_cubic():
    freqs = typical(TEMPS, cube=2e-7)
    curve, residual = fit_curve(TEMPS, freqs)
    assert curve.degree == 3
    assert residual < 1e-6
    assert fit_curve(TEMPS, typical(TEMPS, bend=0))[0].degree == 1


def test_residual_in_degrees():
    curve = Curve([-0.135, 0.005], 3e6)
    freqs = typical([-40, 27, 125], bend=0) * np.exp(0.005 * np.array([0.3, 0.0, -0.1]))
    assert curve.residual([-40, 27, 125], freqs) == pytest.approx(0.3, abs=1e-9)
    freqs = typical([-40, 27, 125], bend=0) * np.exp(0.005 * np.array([-0.3, 0.0, 0.1]))
    assert curve.residual([-40, 27, 125], freqs) == pytest.approx(0.3, abs=1e-9)


def test_inversion_outside_the_range():
    curve, _ = fit_curve(TEMPS, typical(TEMPS))
    with pytest.raises(MeasureError):
        curve.temperature(float(curve.log_ratio(125)) + 0.001)
    with pytest.raises(MeasureError):
        curve.temperature(float(curve.log_ratio(-40)) - 0.001)
    slope = 0.005 - 2e-5 * (125 - 27)
    beyond = float(curve.log_ratio(125)) + 5 * slope
    assert curve.temperature(beyond, margin=10) == pytest.approx(130, abs=1e-9)
    with pytest.raises(MeasureError):
        curve.temperature(beyond, margin=4)
    with pytest.raises(MeasureError):
        curve.temperature(math.nan, margin=math.inf)


def test_curve_must_rise():
    with pytest.raises(MeasureError):
        Curve([0.135, -0.005], 3e6)
    with pytest.raises(MeasureError):
        Curve([-0.135 + 5e-5 * 27**2, 0.005 + 1e-4 * 27, -5e-5], 3e6)
    with pytest.raises(MeasureError, match="not zero"):
        Curve([0.0, 0.005], 3e6)
    with pytest.raises(MeasureError):
        fit_curve(TEMPS, typical(TEMPS, slope=-0.005, bend=0))


def test_fit_rejects_bad_points():
    with pytest.raises(MeasureError):
        fit_curve(TEMPS[1:], typical(TEMPS[1:]))
    with pytest.raises(MeasureError):
        fit_curve(TEMPS, typical(TEMPS)[:-1])
    freqs = typical(TEMPS)
    freqs[3] = -freqs[3]
    with pytest.raises(MeasureError):
        fit_curve(TEMPS, freqs)
    noisy = typical(TEMPS) * (1 + 0.002 * np.resize([1, -1], len(TEMPS)))
    with pytest.raises(MeasureError, match="not below"):
        fit_curve(TEMPS, noisy)


def test_save_and_load(tmp_path):
    curve, residual = fit_curve(TEMPS, typical(TEMPS))
    save_curve(tmp_path / "curve.csv", curve, TEMPS, typical(TEMPS), residual)
    loaded, temps, freqs, stored = load_curve(tmp_path / "curve.csv")
    assert np.array_equal(loaded.coefficients, curve.coefficients)
    assert loaded.reference_hz == curve.reference_hz
    assert temps.tolist() == TEMPS
    assert stored == residual


def test_case_table_loads():
    curve, temps, freqs, residual = load_curve(CASES / "curve_good.csv")
    assert curve.degree == 2
    assert len(temps) == 13
    assert curve.temperature_of(typical(70)) == pytest.approx(70, abs=1e-6)


@pytest.mark.parametrize("name", ["curve_edited.csv", "curve_garbled.csv", "curve_no_banner.csv", "curve_gap.csv",
                                  "curve_few_points.csv", "curve_falling.csv", "curve_no_reference.csv",
                                  "curve_absent.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        load_curve(CASES / name)
