# Settling parameter tests

import numpy as np
import pytest

from conftest import VDD, settle_record
from sibtel.settling import settle_parameters
from sibtel.waveform import MeasurementError, crossings

TAU = 4.6e-9
SLEW = 60e6
DEAD = 3e-9
PHASE = 44e-9
LONG = 300e-9

# the bench's order: up from VCM, back down, down from VCM, back up
TARGETS = (1.1, 0.7, 0.3, 0.7)


def bench(longs, normal=6, **options):
    phases = [(PHASE, 0.7, 1e-6)] * normal + list(longs)
    options.setdefault("dead", DEAD)
    return settle_record(phases, v0=0.7, injection=0.0, **options)


def steps_of(tau=TAU, slew=SLEW, targets=TARGETS):
    return [(LONG, target, tau, slew) for target in targets]


def long_edges(record):
    return crossings(record["time"], record["phi2d"], VDD / 2)[-4:]


def measure(record, **options):
    return settle_parameters(record["time"], record["vo"], record["phi2"], record["phi2d"], VDD, **options)


def test_slewing_step_gives_tau_and_slew():
    print("reading tau 4.6 ns and 60 V/us from four 0.4 V steps after 3 ns of dead time")
    summary, steps = measure(bench(steps_of()))
    assert [s["direction"] for s in steps] == ["up", "down", "down", "up"]
    for step in steps:
        assert step["size"] == pytest.approx(0.4, abs=1e-6)
        assert step["tau"] == pytest.approx(TAU, rel=0.03)
        assert step["slew"] == pytest.approx(SLEW, rel=0.03)
        assert not step["linear"]
    assert summary["tau"] == pytest.approx(TAU, rel=0.03)
    assert summary["slew"] == pytest.approx(SLEW, rel=0.03)
    assert summary["phase"] == pytest.approx(PHASE, abs=0.05e-9)
    assert summary["phases"] == 6


def test_feedthrough_spike_is_not_read_as_slewing():
    print("adding a 60 mV spike, 0.3 ns wide, against the step at each phi2d edge")
    summary, steps = measure(bench(steps_of(), spike=60e-3))
    assert all(s["slew"] == pytest.approx(SLEW, rel=0.05) for s in steps)
    assert summary["tau"] == pytest.approx(TAU, rel=0.03)


def test_spike_does_not_move_a_slow_slew():
    print("slewing at 30 V/us from 0.5 ns after the edge, with the spike")
    summary, _ = measure(bench(steps_of(slew=30e6), spike=60e-3, dead=0.5e-9))
    assert summary["slew"] == pytest.approx(30e6, rel=0.05)


@pytest.mark.parametrize("tau, slew", [(2 * TAU, SLEW), (TAU, SLEW / 2)])
def test_twice_tau_or_half_the_slew_rate_is_read(tau, slew):
    print(f"reading tau {tau * 1e9:.1f} ns and {slew / 1e6:.0f} V/us")
    summary, steps = measure(bench(steps_of(tau=tau, slew=slew)))
    assert summary["tau"] == pytest.approx(tau, rel=0.03)
    if slew * tau < 0.4:
        assert summary["slew"] == pytest.approx(slew, rel=0.03)
    else:
        # 60 V/us with 9.2 ns never slews a 0.4 V step
        assert summary["slew_linear"]
        assert summary["slew"] >= 0.4 / tau


def test_slewing_under_a_fifth_of_the_step_reads_as_linear():
    print("slewing at 70 V/us for only 1.1 ns, under a fifth of the step")
    summary, steps = measure(bench(steps_of(slew=70e6)))

    # From 20% on the step is a plain exponential, so the rise time cannot see the slewing.
    assert summary["slew_linear"]
    assert summary["slew"] == pytest.approx(0.4 / TAU, rel=0.01)
    assert summary["tau"] == pytest.approx(TAU, rel=0.03)


def test_linear_step_gives_tau_and_at_least_its_initial_slope():
    print("a single-pole step with no slewing")
    summary, steps = measure(bench(steps_of(slew=np.inf)))
    for step in steps:
        assert step["tau"] == pytest.approx(TAU, rel=0.01)
        assert step["linear"]
        assert step["slew"] >= step["size"] / TAU * 0.999
    assert summary["slew_linear"]


def test_slewing_after_a_short_dead_time_is_read():
    print("slewing at 60 V/us from 1.5 ns after the edge")
    summary, steps = measure(bench(steps_of(), dead=1.5e-9))
    assert summary["tau"] == pytest.approx(TAU, rel=0.01)
    assert not summary["slew_linear"]
    assert summary["slew"] == pytest.approx(SLEW, rel=0.03)


def test_switch_kick_in_the_tail_stretches_tau():
    print("kicking VO 10 mV toward and past its final value 25 ns into each long phi2")
    record = bench(steps_of())
    time, vo = record["time"], record["vo"].copy()
    for index, rise in enumerate(long_edges(record)):
        elapsed = time - rise - 25e-9
        after = (elapsed > 0) & (time < rise + LONG)
        direction = 1 if index in (0, 3) else -1
        vo[after] += direction * 10e-3 * np.exp(-elapsed[after] / TAU)
    summary, steps = measure({**record, "vo": vo})

    # The kick's own decay holds the last exits of 4 mV and 1 mV, so the tail reads slower
    # than the clean step, never faster.
    clean, _ = measure(record)
    assert clean["tau"] == pytest.approx(TAU, rel=0.03)
    assert all(1.1 * TAU < s["tau"] < 2.5 * TAU for s in steps)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_tau_and_slew_are_picked_in_either_order(slow_first):
    print(f"up steps at 4.6 ns and 60 V/us, down steps at 6.9 ns and 30 V/us, "
          f"{'down' if slow_first else 'up'} first")
    fast_up = [(LONG, 1.1, TAU, SLEW), (LONG, 0.7, 1.5 * TAU, SLEW / 2)]
    slow_down = [(LONG, 0.3, 1.5 * TAU, SLEW / 2), (LONG, 0.7, TAU, SLEW)]
    summary, steps = measure(bench(slow_down if slow_first else fast_up))
    slow = 0 if slow_first else 1
    assert steps[slow]["direction"] == "down"
    assert summary["tau"] == pytest.approx(1.5 * TAU, rel=0.03)
    assert summary["tau_step"] == slow
    assert summary["slew"] == pytest.approx(SLEW / 2, rel=0.03)
    assert summary["slew_step"] == slow
    assert steps[1 - slow]["tau"] == pytest.approx(TAU, rel=0.03)
    assert steps[1 - slow]["slew"] == pytest.approx(SLEW, rel=0.03)


def test_nan_is_refused():
    print("refusing a NaN in VO")
    record = bench(steps_of())
    vo = record["vo"].copy()
    vo[len(vo) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure({**record, "vo": vo})


def test_missing_long_window_is_refused():
    print("refusing a record of normal clocks only")
    with pytest.raises(MeasurementError, match="no long phi2"):
        measure(bench([]))


def test_missing_normal_phase_is_refused():
    print("refusing a record of long windows only")
    with pytest.raises(MeasurementError, match="no normal phi2"):
        measure(bench(steps_of(), normal=0))


def test_small_step_is_refused():
    print("refusing a long phi2 that steps VO by 50 mV")
    with pytest.raises(MeasurementError, match="under 0.1 V"):
        measure(bench(steps_of(targets=(1.1, 0.7, 0.65, 0.7))))


def test_steps_one_way_are_refused():
    print("refusing a record whose long windows all step up")
    with pytest.raises(MeasurementError, match="no down step"):
        measure(bench(steps_of(targets=(0.9, 1.1))))


def test_sparse_tail_is_refused():
    print("refusing a tail sampled every 5 ns")
    record = bench(steps_of(), fine=5e-9, coarse=5e-9)
    with pytest.raises(MeasurementError, match="tail holds"):
        measure(record)


def test_tail_of_two_exponentials_reads_the_slow_part():
    print("a tail with a slow 20 ns part of 40 mV beside the 4.6 ns one")
    record = bench(steps_of(slew=np.inf))
    time, vo = record["time"], record["vo"].copy()
    for index, rise in enumerate(long_edges(record)):
        inside = (time > rise) & (time < rise + LONG)
        direction = 1 if index in (0, 3) else -1
        vo[inside] -= direction * 40e-3 * np.exp(-(time[inside] - rise) / 20e-9)
    summary, _ = measure({**record, "vo": vo})

    # the fast part still adds to the error at the 16 mV exit, so the figure sits a little under 20 ns
    assert 16e-9 < summary["tau"] < 20e-9
