# Clocked supply sensitivity tests

import numpy as np
import pytest

from sibtel.supply import clocked_rejection
from sibtel.waveform import MeasurementError

PERIOD = 97.65625e-9
STEP = 5e-6


def held_record(slope_before, slope_after, supply_step=0.05, length=7.5e-6, dt=1e-9, ripple=0.0):
    time = np.arange(0, length, dt)
    cycles = time / PERIOD
    at_step = STEP / PERIOD
    vo = 0.70 + slope_before * np.minimum(cycles, at_step) + slope_after * np.clip(cycles - at_step, 0, None)
    vo = vo + ripple * np.sin(2 * np.pi * cycles)
    vdd = 1.62 + supply_step * (time > STEP + 0.1e-6)
    return time, vo, vdd


def test_known_sensitivity_reads_54_db():
    print("drift from 0.5 to 0.55 mV a cycle for a 50 mV step")
    rejection, details = clocked_rejection(*held_record(0.5e-3, 0.55e-3), PERIOD, STEP)
    assert details["sensitivity"] == pytest.approx(2e-3, rel=1e-3)
    assert rejection == pytest.approx(-20 * np.log10(2e-3), abs=0.01)
    assert details["offset"] == pytest.approx(1e-3, rel=1e-3)


def test_falling_drift_gives_the_same_magnitude():
    print("drift from 0.55 to 0.5 mV a cycle")
    rejection, details = clocked_rejection(*held_record(0.55e-3, 0.5e-3), PERIOD, STEP)
    assert details["sensitivity"] == pytest.approx(-2e-3, rel=1e-3)
    assert rejection == pytest.approx(53.98, abs=0.01)


def test_twice_the_drift_change_loses_6_db():
    print("doubling the change in drift")
    single, _ = clocked_rejection(*held_record(0.5e-3, 0.55e-3), PERIOD, STEP)
    double, _ = clocked_rejection(*held_record(0.5e-3, 0.60e-3), PERIOD, STEP)
    assert single - double == pytest.approx(20 * np.log10(2), abs=0.01)


def test_sign_of_the_supply_step_is_taken():
    print("a falling supply with a rising drift")
    _, details = clocked_rejection(*held_record(0.5e-3, 0.55e-3, supply_step=-0.05), PERIOD, STEP)
    assert details["sensitivity"] == pytest.approx(-2e-3, rel=1e-3)


def test_within_cycle_ripple_is_not_read_as_drift():
    print("adding a 2 mV ripple at the clock rate")
    rejection, _ = clocked_rejection(*held_record(0.5e-3, 0.55e-3, ripple=2e-3), PERIOD, STEP)
    assert rejection == pytest.approx(53.98, abs=0.05)


def test_railed_integrator_is_refused():
    print("refusing a VO that runs off")
    with pytest.raises(MeasurementError, match="not held"):
        clocked_rejection(*held_record(0.2, 0.2), PERIOD, STEP)


def test_missing_supply_step_is_refused():
    print("refusing a record without a supply step")
    with pytest.raises(MeasurementError, match="supply step"):
        clocked_rejection(*held_record(0.5e-3, 0.55e-3, supply_step=0.0), PERIOD, STEP)


def test_short_record_is_refused():
    print("refusing a record that ends soon after the step")
    with pytest.raises(MeasurementError, match="cycles after"):
        clocked_rejection(*held_record(0.5e-3, 0.55e-3, length=5.9e-6), PERIOD, STEP)


def test_bent_drift_is_refused():
    print("refusing a drift that is not a straight line")
    time, vo, vdd = held_record(0.5e-3, 0.55e-3)
    vo = vo + 5e-3 * np.sin(2 * np.pi * time / 3e-6)
    with pytest.raises(MeasurementError, match="straight line"):
        clocked_rejection(time, vo, vdd, PERIOD, STEP)


def test_garbled_samples_are_refused():
    print("refusing NaN samples")
    time, vo, vdd = held_record(0.5e-3, 0.55e-3)
    vo[100] = np.nan
    with pytest.raises(MeasurementError):
        clocked_rejection(time, vo, vdd, PERIOD, STEP)
