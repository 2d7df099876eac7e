# Phi1 residue tests

import math

import numpy as np
import pytest

from conftest import (PERIOD, PHI1D_RISE, SAMPLE_DELAY, VDD, adc_record, ideal_bits, modulator_record)
from sibtel.density import ones_density
from sibtel.residue import phi1_residue
from sibtel.waveform import MeasurementError

PATTERN = ideal_bits(800, 128)


def measure(record, vdd=VDD, count=128, first=0):
    edges = ones_density(record["time"], record["clk"], record["rsti"], record["bit"], vdd)[1]["edges"]
    return phi1_residue(record["time"], record["phi1r"], record["phi1d"], record["phi2d"], record["bp"],
                        record["tp"], record["vin"], record["vcm"], vdd, edges[first], count)


def test_known_residue_in_both_directions():
    print("fitting a residue of 2.6% on up and down steps")
    result = measure(adc_record(PATTERN, 0.026))
    assert result["residue"] == pytest.approx(0.026, abs=1e-6)
    assert result["offset"] == pytest.approx(0.0, abs=1e-6)
    assert result["residue_up"] == pytest.approx(0.026, abs=1e-6)
    assert result["residue_down"] == pytest.approx(0.026, abs=1e-6)

    # the counted phi2s are the forced one, then bits 1 to 127
    used = [0] + PATTERN[:127]
    assert result["steps_up"] == used.count(0)
    assert result["steps_down"] == used.count(1)


def test_direction_residues_in_both_orders():
    print("fitting 3% up with 2% down, then the reverse")
    result = measure(adc_record(PATTERN, 0.03, 0.02))
    assert result["residue_up"] == pytest.approx(0.03, abs=1e-6)
    assert result["residue_down"] == pytest.approx(0.02, abs=1e-6)
    # two clusters, 0.5 V up and 0.3 V down, give the slope and intercept between them
    assert result["residue"] == pytest.approx((0.5 * 0.03 + 0.3 * 0.02) / 0.8, abs=1e-6)
    assert result["offset"] == pytest.approx(-0.5 * 0.03 + 0.5 * result["residue"], abs=1e-8)

    swapped = measure(adc_record(PATTERN, 0.02, 0.03))
    assert swapped["residue_up"] == pytest.approx(0.02, abs=1e-6)
    assert swapped["residue_down"] == pytest.approx(0.03, abs=1e-6)
    assert swapped["residue"] == pytest.approx((0.5 * 0.02 + 0.3 * 0.03) / 0.8, abs=1e-6)


def test_dc_error_goes_into_the_offset():
    print("adding 2 mV to every sample")
    result = measure(adc_record(PATTERN, 0.026, offset=2e-3))
    assert result["residue"] == pytest.approx(0.026, abs=1e-6)
    assert result["offset"] == pytest.approx(2e-3, abs=1e-8)
    # through the origin, the offset shows as its share of each step
    assert result["residue_up"] == pytest.approx(0.026 - 2e-3 / 0.5, abs=1e-6)
    assert result["residue_down"] == pytest.approx(0.026 + 2e-3 / 0.3, abs=1e-6)


def test_overshoot_reads_negative():
    print("fitting an overshoot of 2%, which must not read as a residue")
    result = measure(adc_record(PATTERN, -0.02))
    assert result["residue"] == pytest.approx(-0.02, abs=1e-6)
    assert result["time_constant"] is None


def test_sample_is_taken_before_s2_opens():
    print("moving the top plate 50 mV once S2 has opened")
    result = measure(adc_record(PATTERN, 0.026, injection=-50e-3))
    assert result["residue"] == pytest.approx(0.026, abs=1e-6)
    assert result["offset"] == pytest.approx(0.0, abs=1e-6)


def test_window_and_time_constant():
    print("reading the S1 window and the time constant that leaves 2.6%")
    result = measure(adc_record(PATTERN, 0.026))
    window = PERIOD / 2 - PHI1D_RISE + SAMPLE_DELAY
    assert result["window"] == pytest.approx(window, abs=1e-12)
    assert result["time_constant"] == pytest.approx(window / math.log(1 / 0.026), rel=1e-4)


def test_one_direction_has_no_slope():
    print("refusing steps that all come down from VREFP, after the forced first phi2")
    record = adc_record([1] * 128, 0.026)
    assert measure(record)["steps_up"] == 1
    with pytest.raises(MeasurementError, match="same way"):
        measure(record, count=127, first=1)


def test_missing_phi2_is_refused():
    print("dropping one phi2 pulse")
    record = adc_record(PATTERN, 0.026)
    middle = (record["time"] > 40 * PERIOD) & (record["time"] < 40.6 * PERIOD)
    record["phi2d"] = np.where(middle, 0.0, record["phi2d"])
    with pytest.raises(MeasurementError, match="PHI1R falls"):
        measure(record)


def test_short_record_is_refused():
    print("asking for more clocks than the record holds")
    with pytest.raises(MeasurementError, match="PHI2D falls"):
        measure(adc_record(PATTERN, 0.026), count=140)


def test_garbled_record_is_refused():
    print("refusing a NaN, a short column and a wrong supply")
    record = adc_record(PATTERN, 0.026)
    spoiled = dict(record, bp=record["bp"].copy())
    spoiled["bp"][500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure(spoiled)
    with pytest.raises(MeasurementError, match="length"):
        measure(dict(record, tp=record["tp"][:-1]))
    with pytest.raises(MeasurementError, match="logic range"):
        measure(record, vdd=0.9)


def test_modulator_record_without_phases_is_refused():
    print("refusing a record with no phase columns")
    record = modulator_record(PATTERN)
    flat = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="PHI2D falls"):
        phi1_residue(record["time"], flat, flat, flat, flat, flat, flat, flat, VDD, 0.0, 128)
