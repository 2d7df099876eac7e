# Ones-density and overlap tests

import numpy as np
import pytest

from conftest import PERIOD, VDD, ideal_bits, logic, modulator_record, on_grid
from sibtel.density import ones_density, overlap_count
from sibtel.waveform import MeasurementError


def measure(record, vdd=VDD, **options):
    return ones_density(record["time"], record["clk"], record["rsti"], record["bit"], vdd, **options)


def test_ideal_loop_at_0v8():
    print("counting the ideal loop for 0.8 V (five ones in eight)")
    pattern = ideal_bits(800, 128)
    assert pattern[:8] == [1, 1, 0, 1, 1, 0, 1, 0]
    density, details = measure(modulator_record(pattern))
    assert density == 0.625
    assert details["ones"] == 80
    assert details["first_bit"] == 0
    assert details["bits"] == pattern


def test_ideal_loop_at_other_inputs():
    print("counting the ideal loop for 0.86 V and 0.5 V")
    assert measure(modulator_record(ideal_bits(860, 128)))[0] == 90 / 128
    assert measure(modulator_record(ideal_bits(500, 128)))[0] == 0.25


def test_swapped_clock_edge_changes_the_answer():
    print("sampling at the falling CLK edges instead")
    pattern = ideal_bits(860, 128)
    record = modulator_record(pattern)
    density, details = measure(record)
    swapped = dict(record, clk=VDD - record["clk"])
    swapped_density, swapped_details = measure(swapped)
    assert density == 90 / 128
    assert swapped_details["bits"] != pattern
    assert swapped_density != density


def test_every_other_edge_is_caught():
    print("counting an alternating pattern, which sampling every other edge would read as 0 or 1")
    density, details = measure(modulator_record(ideal_bits(700, 128)))
    assert details["bits"][:4] == [1, 0, 1, 0]
    assert density == 0.5


def test_half_rate_clock_is_too_short():
    print("refusing a record with a clock at half the rate")
    with pytest.raises(MeasurementError, match="rising CLK edges"):
        measure(modulator_record(ideal_bits(800, 64), period=2 * PERIOD))


def test_first_bit_is_reported():
    print("reporting a first bit that was not held at 0")
    density, details = measure(modulator_record(ideal_bits(800, 128), first_bit=1))
    assert details["first_bit"] == 1
    assert density == 0.625


def test_reset_must_fall_exactly_once():
    record = modulator_record(ideal_bits(800, 128))
    time = record["time"]

    print("refusing a reset that never falls")
    with pytest.raises(MeasurementError, match="never falls"):
        measure(dict(record, rsti=np.full_like(time, VDD)))

    print("refusing a reset that falls twice")
    twice = on_grid(time, logic([(50e-9, 0), (100e-9, 1), (220e-9, 0)], initial=1))
    with pytest.raises(MeasurementError, match="falls 2 times"):
        measure(dict(record, rsti=twice))

    print("refusing a reset asserted again after its release")
    again = on_grid(time, logic([(220e-9, 0), (5e-6, 1)], initial=1))
    with pytest.raises(MeasurementError, match="rises again"):
        measure(dict(record, rsti=again))


def test_too_few_clocks():
    print("refusing 127 clocks after the first one")
    with pytest.raises(MeasurementError, match="128 rising CLK edges after the release, 129 needed"):
        measure(modulator_record(ideal_bits(800, 126)), bits=128)


def test_garbled_signals_fail():
    record = modulator_record(ideal_bits(800, 128))

    print("refusing a NaN sample")
    bit = record["bit"].copy()
    bit[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure(dict(record, bit=bit))

    print("refusing a short column")
    with pytest.raises(MeasurementError, match="length"):
        measure(dict(record, clk=record["clk"][:-1]))

    print("refusing a time column that goes back")
    time = record["time"].copy()
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(MeasurementError, match="increasing"):
        measure(dict(record, time=time))

    print("refusing logic levels far outside the supply")
    with pytest.raises(MeasurementError, match="logic range"):
        measure(record, vdd=VDD / 2)


def selects(both_on):
    # Alternate the selects every 100 ns and add short overlaps where asked.
    time = np.linspace(0, 1e-6, 10001)
    selp = on_grid(time, logic([(k * 100e-9, k % 2) for k in range(1, 10)], initial=0))
    seln = VDD - selp
    for start in both_on:
        seln = np.where((time > start) & (time < start + 3e-9), VDD, seln)
    return time, selp, seln


@pytest.mark.parametrize("both_on", [[], [150e-9], [150e-9, 350e-9, 720e-9]])
def test_overlap_count(both_on):
    print(f"counting {len(both_on)} DAC select overlaps")
    time, selp, seln = selects(both_on)
    assert overlap_count(time, selp, seln, VDD) == len(both_on)


def test_overlap_at_record_start_counts():
    print("counting an overlap already present at the start")
    time = np.linspace(0, 1e-6, 1001)
    selp = np.full_like(time, VDD)
    seln = np.where(time < 10e-9, VDD, 0.0)
    assert overlap_count(time, selp, seln, VDD) == 1


def test_overlap_refuses_garbled_selects():
    print("refusing a short select column")
    time, selp, seln = selects([])
    with pytest.raises(MeasurementError):
        overlap_count(time, selp, seln[:-5], VDD)
