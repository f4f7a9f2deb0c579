import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from peltick_measure import MeasureError, signals
from peltick_measure.model import model_hz, read_counts
from peltick_measure.ramp import count_error_pct, ramp_terms

VDD = 1.8
CURRENT, CAP, VCTAT = 1.6e-6, 0.8e-12, 0.66
DELAY, RESET, FALL = 3.5e-9, 2.5e-9, 0.3e-9


def oscillator(delay=DELAY, reset=RESET, residue=0.0, periods=5, step=0.02e-9):
    """A ramp of known slope from residue to past V_CTAT, TRIP after the delay, and VC pulled to the
    residue for the reset interval. Returns time, vc, vctat, trip, current."""
    slope = CURRENT / CAP
    ramp = (VCTAT - residue) / slope
    period = ramp + delay + reset
    time = np.arange(0.0, periods * period + ramp / 2, step)
    vc, trip = np.empty_like(time), np.zeros_like(time)
    for index, when in enumerate(time):
        phase = when % period
        if phase < ramp + delay:
            vc[index] = residue + slope * phase
        else:
            top = residue + slope * (ramp + delay)
            share = min(1.0, (phase - ramp - delay) / FALL)
            vc[index] = top + (residue - top) * share
        trip[index] = VDD if ramp + delay <= phase < ramp + delay + reset else 0.0
    vctat = np.full_like(time, VCTAT)
    current = np.full_like(time, CURRENT)
    return time, vc, vctat, trip, current, period


def test_terms_of_a_known_ramp():
    time, vc, vctat, trip, current, period = oscillator()
    terms = ramp_terms(time, vc, vctat, trip, current, VDD, 0.0, time[-1])
    assert terms.periods == 4
    assert terms.i_ptat == pytest.approx(CURRENT, rel=1e-6)
    assert terms.v_ctat == pytest.approx(VCTAT, rel=1e-6)
    assert terms.v_offset == pytest.approx(0.0, abs=1e-9)
    assert terms.c_eff == pytest.approx(CAP, rel=1e-3)
    assert terms.t_comp == pytest.approx(DELAY, abs=0.05e-9)
    assert terms.t_switch == pytest.approx(RESET, abs=0.05e-9)
    assert terms.v_start == pytest.approx(0.0, abs=1e-4)
    assert terms.period == pytest.approx(period, rel=1e-4)
    assert terms.model_period() == pytest.approx(period, rel=1e-3)


def test_ripple_on_ctat_at_the_crossing_is_the_offset():
    time, vc, vctat, trip, current, period = oscillator()
    bump = np.where((vc > VCTAT - 0.02) & (vc < VCTAT + 0.05) & (trip == 0), 0.004, 0.0)
    terms = ramp_terms(time, vc, vctat + bump, trip, current, VDD, 0.0, time[-1])
    assert terms.v_offset == pytest.approx(0.004 - float(np.mean(bump)), abs=2e-4)


def test_delay_and_switch_over_are_not_swapped():
    time, vc, vctat, trip, current, _ = oscillator(delay=2e-9, reset=5e-9)
    terms = ramp_terms(time, vc, vctat, trip, current, VDD, 0.0, time[-1])
    assert terms.t_comp == pytest.approx(2e-9, abs=0.05e-9)
    assert terms.t_switch == pytest.approx(5e-9, abs=0.05e-9)


def test_half_the_capacitance_is_seen():
    time, vc, vctat, trip, current, _ = oscillator()
    terms = ramp_terms(time, vc, vctat, trip, 2 * current, VDD, 0.0, time[-1])
    assert terms.c_eff == pytest.approx(2 * CAP, rel=1e-3)


def test_charge_handed_to_the_next_ramp_is_its_start_voltage():
    time, vc, vctat, trip, current, period = oscillator(residue=0.1)
    terms = ramp_terms(time, vc, vctat, trip, current, VDD, 0.0, time[-1])
    assert terms.period == pytest.approx(period, rel=1e-4)
    assert terms.v_start == pytest.approx(0.1, abs=1e-4)
    assert terms.t_switch == pytest.approx(RESET, abs=0.05e-9)
    assert terms.model_period() == pytest.approx(period, rel=1e-3)


def test_a_dip_at_the_switch_over_is_not_the_start():
    # VC drops below the level it restarts from, as where the comparator's input meets an empty capacitor
    time, vc, vctat, trip, current, period = oscillator(residue=0.06)
    dip = np.zeros_like(vc)
    for begin in signals.crossings(time, trip, VDD / 2, rising=True):
        inside = (time > begin + RESET - 0.3e-9) & (time < begin + RESET)
        dip[inside] = -0.03
    terms = ramp_terms(time, vc + dip, vctat, trip, current, VDD, 0.0, time[-1])
    assert terms.v_start == pytest.approx(0.06, abs=2e-3)
    assert terms.model_period() == pytest.approx(period, rel=1e-3)


def test_a_kick_below_ground_is_a_negative_start():
    time, vc, vctat, trip, current, period = oscillator(residue=-0.02)
    terms = ramp_terms(time, vc, vctat, trip, current, VDD, 0.0, time[-1])
    assert terms.v_start == pytest.approx(-0.02, abs=1e-4)
    assert terms.model_period() == pytest.approx(period, rel=1e-3)


def test_current_ringing_between_time_points_is_averaged():
    time, vc, vctat, trip, current, _ = oscillator()
    ringing = current * (1 + 0.15 * np.where(np.arange(len(time)) % 2, 1.0, -1.0))
    terms = ramp_terms(time, vc, vctat, trip, ringing, VDD, 0.0, time[-1])
    assert terms.i_ptat == pytest.approx(CURRENT, rel=2e-3)
    assert terms.c_eff == pytest.approx(CAP, rel=3e-3)


def test_one_period_needs_two_trips():
    time, vc, vctat, trip, current, period = oscillator()
    with pytest.raises(MeasureError, match="TRIP rises"):
        ramp_terms(time, vc, vctat, trip, current, VDD, 0.0, 1.2 * period)


def test_a_ramp_that_never_reaches_ctat_fails():
    time, vc, vctat, trip, current, _ = oscillator()
    with pytest.raises(MeasureError, match="never crosses V_CTAT"):
        ramp_terms(time, vc, vctat + 0.03, trip, current, VDD, 0.0, time[-1])


def test_garbled_waveforms_fail():
    time, vc, vctat, trip, current, _ = oscillator()
    with pytest.raises(MeasureError, match="not finite"):
        ramp_terms(time, vc, vctat, trip, np.where(time > 1e-7, np.nan, current), VDD, 0.0, time[-1])
    with pytest.raises(MeasureError, match="one value a time point"):
        ramp_terms(time, vc, vctat[:-1], trip, current, VDD, 0.0, time[-1])
    with pytest.raises(MeasureError, match="not positive"):
        ramp_terms(time, vc, vctat, trip, -current, VDD, 0.0, time[-1])


def test_count_error_in_both_orders():
    assert count_error_pct(98, 100.0) == pytest.approx(2.0)
    assert count_error_pct(102, 100.0) == pytest.approx(2.0)
    assert count_error_pct(100, 98.0) == pytest.approx(100 * 2 / 98)
    for bad in (0, -3, float("nan"), None, "181"):
        with pytest.raises(MeasureError):
            count_error_pct(bad, 100.0)
        with pytest.raises(MeasureError):
            count_error_pct(100, bad)


def test_model_frequency_follows_its_equation():
    parameters = {"I_PTAT_LOW": 1.6e-6, "I_PTAT_HIGH": 3.2e-6, "V_CTAT_LOW": 0.66, "V_CTAT_HIGH": 0.66,
                  "C_EFF": 0.8e-12, "V_OFFSET": 0.0, "V_START": 0.06, "T_COMP": 4e-9, "T_SWITCH": 3e-9,
                  "T_START": 1e-6}
    assert 1 / model_hz(parameters, False) == pytest.approx(0.8e-12 * 0.60 / 1.6e-6 + 7e-9)
    assert 1 / model_hz(parameters, True) == pytest.approx(0.8e-12 * 0.60 / 3.2e-6 + 7e-9)


def test_counts_are_read_whole_or_not_at_all():
    assert read_counts("count = 181\nmodel_tb.sv:84: $finish called\n") == 181
    assert read_counts("window_0 = 1482 chop 0\nwindow_1 = 1481 chop 1\n", windows=2) == [(1482, 0), (1481, 1)]
    for text in ("", "count = 181\ncount = 182\n", "count = x\n", "model_tb failed: DONE never rose\ncount = 3\n"):
        with pytest.raises(MeasureError):
            read_counts(text)
    with pytest.raises(MeasureError):
        read_counts("window_0 = 1482 chop 0\n", windows=2)
