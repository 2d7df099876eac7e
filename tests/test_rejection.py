# Supply rejection tests

import numpy as np
import pytest

from sibtel.rejection import magnitude_at, rejection_db
from sibtel.waveform import MeasurementError

FREQUENCY = np.logspace(0, 8, 81)


def flat(value):
    return np.full_like(FREQUENCY, value)


def test_known_rejection_60_db():
    print("dividing H_in of 0.5 by H_vdd of 0.5e-3")
    assert rejection_db(FREQUENCY, flat(0.5e-3), flat(0.5), 80e3, 0.705, 0.7) == pytest.approx(60.0, abs=1e-9)


def test_swapped_transfers_give_negative_rejection():
    print("swapping H_in and H_vdd")
    with pytest.raises(MeasurementError, match="H_in"):
        rejection_db(FREQUENCY, flat(0.5), flat(0.5e-3), 80e3, 0.7, 0.7)
    assert rejection_db(FREQUENCY, flat(0.5), flat(0.5e-3), 80e3, 0.7, 0.7,
                        expected_h_in=0.5e-3) == pytest.approx(-60.0, abs=1e-9)


def test_interpolation_is_in_log_frequency():
    print("interpolating halfway between 10 kHz and 1 MHz on a log axis")
    frequency = np.array([1e4, 1e6])
    h_vdd = np.array([1e-3, 3e-3])
    assert magnitude_at(frequency, h_vdd, 1e5) == pytest.approx(2e-3)
    expected = 20 * np.log10(0.5 / 2e-3)
    assert rejection_db(frequency, h_vdd, np.full(2, 0.5), 1e5, 0.7, 0.7) == pytest.approx(expected)


def test_rejection_follows_h_vdd_with_frequency():
    print("reading a first-order rise of H_vdd at 80 kHz and 5 MHz")
    h_vdd = 0.5e-3 * np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
    at_80k = rejection_db(FREQUENCY, h_vdd, flat(0.5), 80e3, 0.7, 0.7)
    at_5m = rejection_db(FREQUENCY, h_vdd, flat(0.5), 5e6, 0.7, 0.7)
    assert at_80k == pytest.approx(60 - 10 * np.log10(1 + 0.08 ** 2), abs=0.02)
    assert at_5m == pytest.approx(60 - 10 * np.log10(26), abs=0.1)


@pytest.mark.parametrize("vo", [0.725, 0.675, 1.79])
def test_off_operating_point_is_refused(vo):
    print(f"refusing VO = {vo} V against VCM = 0.7 V")
    with pytest.raises(MeasurementError, match="operating point"):
        rejection_db(FREQUENCY, flat(0.5e-3), flat(0.5), 80e3, vo, 0.7)


def test_operating_point_inside_20_mv_is_accepted():
    print("accepting VO 19 mV from VCM")
    assert rejection_db(FREQUENCY, flat(0.5e-3), flat(0.5), 80e3, 0.719, 0.7) == pytest.approx(60.0)


@pytest.mark.parametrize("h_in", [0.45, 0.55, 0.25, 1.0])
def test_off_h_in_is_refused(h_in):
    print(f"refusing |H_in| = {h_in}")
    with pytest.raises(MeasurementError, match="H_in"):
        rejection_db(FREQUENCY, flat(0.5e-3), flat(h_in), 80e3, 0.7, 0.7)


def test_falling_h_in_is_used_as_measured_above_the_band():
    print("dividing a measured |H_in| of 0.4 at 5 MHz without the 5% check")
    assert rejection_db(FREQUENCY, flat(4e-3), flat(0.4), 5e6, 0.7, 0.7, tolerance=None) == pytest.approx(40.0)
    with pytest.raises(MeasurementError, match="operating point"):
        rejection_db(FREQUENCY, flat(4e-3), flat(0.4), 5e6, 0.75, 0.7, tolerance=None)


def test_h_in_inside_5_percent_is_accepted():
    print("accepting |H_in| = 0.49")
    assert rejection_db(FREQUENCY, flat(0.5e-3), flat(0.49), 80e3, 0.7, 0.7) == pytest.approx(
        20 * np.log10(0.49 / 0.5e-3))


def test_frequency_outside_sweep_is_refused():
    print("refusing 5 MHz on a sweep that stops at 1 MHz")
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        rejection_db(frequency, np.full(61, 0.5e-3), np.full(61, 0.5), 5e6, 0.7, 0.7)


def test_garbled_sweep_is_refused():
    print("refusing a NaN in H_vdd, a zero H_vdd and a sweep from 0 Hz")
    h_vdd = flat(0.5e-3)
    h_vdd[40] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        rejection_db(FREQUENCY, h_vdd, flat(0.5), 80e3, 0.7, 0.7)
    with pytest.raises(MeasurementError, match="zero"):
        rejection_db(FREQUENCY, flat(0.0), flat(0.5), 80e3, 0.7, 0.7)
    with pytest.raises(MeasurementError, match="0 Hz"):
        rejection_db(np.linspace(0, 1e8, 81), flat(0.5e-3), flat(0.5), 80e3, 0.7, 0.7)
