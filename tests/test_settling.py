# Settling measurement tests

import math

import numpy as np
import pytest

from conftest import VDD, settle_record
from sibtel.settling import settle_time, worst_settle
from sibtel.waveform import MeasurementError

TAU = 10.2e-9
START = 20e-9


def single_pole(step=0.4, tau=TAU, length=300e-9, dt=0.02e-9):
    time = np.arange(0, length, dt)
    vo = 0.5 + step * (1 - np.exp(-np.clip(time - START, 0, None) / tau))
    return time, vo


def test_single_pole_settles_in_tau_ln_100():
    print("timing a 0.4 V single-pole step, tau 10.2 ns, 250 ns window")
    time, vo = single_pole()
    result = settle_time(time, vo, START, START + 250e-9)
    assert result == pytest.approx(46.97e-9, abs=0.5e-9)
    assert result == pytest.approx(TAU * math.log(100), abs=0.02e-9)


def test_downward_step_reads_the_same():
    print("timing a 0.4 V downward step")
    time, vo = single_pole(step=-0.4)
    assert settle_time(time, vo, START, START + 250e-9) == pytest.approx(46.97e-9, abs=0.5e-9)


def test_twice_tau_reads_94_ns():
    print("timing a step with tau 20.4 ns")
    time, vo = single_pole(tau=2 * TAU)
    assert settle_time(time, vo, START, START + 250e-9) == pytest.approx(93.94e-9, abs=0.5e-9)


def test_short_window_is_refused():
    print("refusing the 44 ns phase, whose own end reads about 38 ns")
    time, vo = single_pole()
    naive = settle_time(time, vo, START, START + 44e-9, min_window=0)
    assert naive == pytest.approx(38.3e-9, abs=0.3e-9)
    with pytest.raises(MeasurementError, match="shorter than 200 ns"):
        settle_time(time, vo, START, START + 44e-9)


def test_last_entry_counts_after_ringing():
    print("timing the last entry into the band after an overshoot")
    # VO reaches its final value at 10 ns, overshoots by 10 mV at 20 ns and returns for good at 26 ns
    time = np.array([0, 10, 20, 30, 300]) * 1e-9
    vo = np.array([0.3, 0.70, 0.71, 0.70, 0.70])
    assert settle_time(time, vo, 0.0, 250e-9) == pytest.approx(26e-9, abs=1e-12)


def test_never_in_band_is_refused():
    print("refusing a ramp that never comes within 4 mV of its end")
    time = np.arange(0, 301e-9, 10e-9)
    vo = 0.3 + 2e6 * time
    with pytest.raises(MeasurementError, match="never enters"):
        settle_time(time, vo, 0.0, 250e-9)


def test_moving_at_the_end_is_refused():
    print("refusing a window that ends on an edge")
    # VO holds the end value until 230 ns, then steps away and back across the end of the window
    time = np.array([0, 20, 230, 232, 249, 251, 300]) * 1e-9
    vo = np.array([0.3, 0.75, 0.75, 0.70, 0.70, 0.80, 0.80])
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(time, vo, 0.0, 250e-9)


def test_window_outside_record_is_refused():
    print("refusing a window past the end of the record")
    time, vo = single_pole(length=200e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(time, vo, START, START + 250e-9)


def expected(step, tau, band=4e-3):
    return tau * math.log(abs(step) / band)


@pytest.mark.parametrize("up_tau, down_tau", [(TAU, 2 * TAU), (2 * TAU, TAU)])
@pytest.mark.parametrize("up_first", [True, False])
def test_worst_settle_picks_the_slower_step(up_tau, down_tau, up_first):
    print(f"picking the worst of an up step (tau {up_tau * 1e9:.1f} ns) and a down step "
          f"(tau {down_tau * 1e9:.1f} ns), {'up' if up_first else 'down'} first")
    up, down = (250e-9, 0.9, up_tau), (250e-9, 0.5, down_tau)
    phases = [up, down] if up_first else [down, up]
    v0 = 0.5 if up_first else 0.9
    record = settle_record(phases, v0=v0, injection=0.0)
    worst, steps = worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD)

    assert [s["direction"] for s in steps] == (["up", "down"] if up_first else ["down", "up"])
    times = {s["direction"]: s["time"] for s in steps}
    assert times["up"] == pytest.approx(expected(0.4, up_tau), abs=0.1e-9)
    assert times["down"] == pytest.approx(expected(0.4, down_tau), abs=0.1e-9)
    assert worst == pytest.approx(expected(0.4, 2 * TAU), abs=0.1e-9)


def test_final_value_is_taken_before_phi2_falls():
    print("ignoring the charge injection when phi2 falls")
    record = settle_record([(250e-9, 0.9, TAU), (250e-9, 0.5, TAU)], injection=-20e-3)
    worst, steps = worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD)
    assert steps[0]["time"] == pytest.approx(expected(0.4, TAU), abs=0.1e-9)
    assert steps[1]["step"] == pytest.approx(-0.38, abs=1e-6)
    assert steps[1]["time"] == pytest.approx(expected(0.38, TAU), abs=0.1e-9)


def test_normal_phases_are_skipped():
    print("skipping 44 ns phases around the long ones")
    phases = [(44e-9, 0.6, 1e-6), (250e-9, 0.9, TAU), (44e-9, 0.85, 1e-6), (250e-9, 0.5, TAU), (44e-9, 0.6, 1e-6)]
    record = settle_record(phases, injection=0.0)
    worst, steps = worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD)
    assert len(steps) == 2
    assert worst < 60e-9


def test_steps_both_ways_are_required():
    print("refusing a record with upward steps only")
    record = settle_record([(250e-9, 0.9, TAU), (250e-9, 1.2, TAU)], injection=0.0)
    with pytest.raises(MeasurementError, match="no downward step"):
        worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD)

    print("refusing steps below 0.1 V")
    record = settle_record([(250e-9, 0.55, TAU), (250e-9, 0.5, TAU)], injection=0.0)
    with pytest.raises(MeasurementError, match="no upward step"):
        worst_settle(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD)


def test_worst_settle_refuses_garbled_record():
    print("refusing a NaN in VO")
    record = settle_record([(250e-9, 0.9, TAU), (250e-9, 0.5, TAU)])
    vo = record["vo"].copy()
    vo[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        worst_settle(record["time"], vo, record["phi2"], record["phi2d"], VDD)
