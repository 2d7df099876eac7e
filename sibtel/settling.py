# Integrator output settling

import math

import numpy as np

from sibtel.model import step_time
from sibtel.waveform import MeasurementError, check_record, crossings


def settle_time(time, vo, start, end, band=4e-3, min_window=200e-9):
    time, (vo,) = check_record(time, vo)
    if end - start < min_window:
        raise MeasurementError(
            f"window of {(end - start) * 1e9:.1f} ns is shorter than {min_window * 1e9:.0f} ns, "
            "so its end is no final value")
    if start < time[0] or end > time[-1]:
        raise MeasurementError("settling window runs outside the record")

    # take the final value at the end of the window
    final = np.interp(end, time, vo)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.concatenate(([np.interp(start, time, vo)], vo[inside], [final])) - final)

    # Judge the simulated samples only, because the interpolated end point is the final value itself.
    in_band = error <= band
    if not in_band[:-1].any():
        raise MeasurementError("VO never enters the settling band")
    if not in_band[-2]:
        raise MeasurementError("VO is still outside the settling band at the end of the window")
    if in_band.all():
        return 0.0

    # time the last crossing into the band
    entries = crossings(t, error, band, rising=False)
    return float(entries[-1] - start)


def phi2_windows(time, phi2, phi2d, vdd):
    """Each phi2d rise paired with the next phi2 fall."""
    threshold = vdd / 2
    falls = crossings(time, phi2, threshold, rising=False)
    windows = []
    for start in crossings(time, phi2d, threshold):
        later = falls[falls > start]
        if len(later):
            windows.append((float(start), float(later[0])))
    return windows


def worst_settle(time, vo, phi2, phi2d, vdd, band=4e-3, min_window=200e-9, min_step=0.1,
                 final_lead=1e-9):
    time, (vo, phi2, phi2d) = check_record(time, vo, phi2, phi2d)

    # measure every long phi2
    steps = []
    for start, fall in phi2_windows(time, phi2, phi2d, vdd):
        # End the window just before phi2 falls, because S4's charge injection moves VO then.
        end = fall - final_lead
        if end - start < min_window:
            continue
        step = np.interp(end, time, vo) - np.interp(start, time, vo)
        steps.append({
            "start": float(start),
            "end": float(end),
            "step": float(step),
            "direction": "up" if step > 0 else "down",
            "time": settle_time(time, vo, start, end, band, min_window),
        })

    # require a large step each way
    if not any(s["step"] >= min_step for s in steps):
        raise MeasurementError(f"no upward step of {min_step} V or more in a window of {min_window * 1e9:.0f} ns")
    if not any(s["step"] <= -min_step for s in steps):
        raise MeasurementError(f"no downward step of {min_step} V or more in a window of {min_window * 1e9:.0f} ns")

    return max(s["time"] for s in steps), steps


# Levels of |VO - final| whose last exits time the tail. Above 16 mV the OTA is still
# coming out of slewing, and under 1 mV the alternation of ngspice's trapezoidal steps is
# no longer small against the error. The last exit of each level follows the decay's
# envelope, so the ringing and the late kick of the boost switch that the settle bench
# shows do not bend the figure.
TAIL_LEVELS = (16e-3, 4e-3, 1e-3)


def last_exit(t, error, level):
    outside = np.flatnonzero(error > level)
    if len(outside) == 0:
        raise MeasurementError(f"VO is never {level * 1e3:g} mV from its final value")
    index = outside[-1]
    if index + 1 == len(error):
        raise MeasurementError(f"VO is not within {level * 1e3:g} mV of its final value by the end of the window")
    return float(crossings(t[index:index + 2], error[index:index + 2], level, rising=False)[0])


def fit_tail(t, deviation, levels=TAIL_LEVELS, min_points=8):
    """Return (tau, residual) of the error's decay from its last exits of three levels.

    The residual is how far the middle level's exit lies from the straight line through the
    outer two, in units of tau. It is reported and never refused: a ringing tail puts it near
    0.6, and a tail that bends reads its slower part, which errs on the slow side.
    """
    error = np.abs(deviation)
    upper, middle, lower = levels
    t_upper, t_middle, t_lower = (last_exit(t, error, level) for level in levels)
    if not t_upper < t_middle < t_lower:
        raise MeasurementError("the error's last exits of its tail levels are out of order")
    points = np.count_nonzero((t > t_upper) & (t < t_lower))
    if points < min_points:
        raise MeasurementError(
            f"tail holds {points} points between {upper * 1e3:g} mV and {lower * 1e3:g} mV, "
            f"at least {min_points} needed")
    tau = (t_lower - t_upper) / math.log(upper / lower)
    expected = t_upper + tau * math.log(upper / middle)
    residual = abs(t_middle - expected) / tau
    return float(tau), float(residual)


def rise_time(time, vo, start, end, initial, size, direction, low=0.2, high=0.8):
    """Time from VO's last pass of low to its first of high, as shares of the step."""
    inside = (time >= start) & (time <= end)
    t, progress = time[inside], direction * (vo[inside] - initial) / size
    above = np.flatnonzero(progress >= high)
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError(f"VO never passes {high:.0%} of its step after the phi2d edge")
    top = above[0]
    below = np.flatnonzero(progress[:top] < low)
    if len(below) == 0:
        raise MeasurementError(f"VO starts its step above {low:.0%} of it")
    bottom = below[-1]
    t_low = crossings(t[bottom:bottom + 2], progress[bottom:bottom + 2], low)[0]
    t_high = crossings(t[top - 1:top + 1], progress[top - 1:top + 1], high)[0]
    return float(t_high - t_low)


def model_rise(size, tau, slew, low=0.2, high=0.8):
    # the model's time from low to high share of its step, which the dead time does not move
    return step_time(size, high * size, tau, slew) - step_time(size, low * size, tau, slew)


def bisect(function, low, high, iterations=50):
    # halve the bracket, with function(low) below zero and function(high) above it
    for _ in range(iterations):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def step_parameters(time, vo, start, end, linear_margin, **fit):
    initial = np.interp(start, time, vo)
    final = np.interp(end, time, vo)
    step = final - initial
    size = abs(step)
    direction = 1.0 if step > 0 else -1.0

    # fit the tail, timed from the phi2d edge
    inside = (time > start) & (time < end)
    tau, residual = fit_tail(time[inside] - start, vo[inside] - final, **fit)

    # Read the slew rate back through the model's own step from the time VO takes from 20%
    # to 80% of it. The DAC edge's kick against the step is over before VO passes 20% for
    # the last time, and a step that slews for only part of its way is still read right.
    measured = rise_time(time, vo, start, end, initial, size, direction)
    linear_rise = model_rise(size, tau, size / tau)
    linear = measured <= (1 + linear_margin) * linear_rise
    if linear:
        slew = size / tau
    else:
        fastest = size / tau
        slowest = 0.6 * size / measured
        slew = bisect(lambda rate: measured - model_rise(size, tau, rate), slowest, fastest)

    return {
        "start": float(start),
        "end": float(end),
        "step": float(step),
        "size": float(size),
        "direction": "up" if step > 0 else "down",
        "tau": tau,
        "slew": float(slew),
        "rise": measured,
        "linear": bool(linear),
        "residual": residual,
    }


def settle_parameters(time, vo, phi2, phi2d, vdd, min_window=200e-9, normal_window=100e-9, min_step=0.1,
                      final_lead=1e-9, linear_margin=0.002, **fit):
    """Return (summary, steps): the model's settling parameters from the settle bench."""
    time, (vo, phi2, phi2d) = check_record(time, vo, phi2, phi2d)
    windows = phi2_windows(time, phi2, phi2d, vdd)
    phases = [fall - rise for rise, fall in windows if fall - rise < normal_window]
    long_windows = [(rise, fall) for rise, fall in windows if fall - rise >= min_window]
    if not phases:
        raise MeasurementError(f"no normal phi2 shorter than {normal_window * 1e9:.0f} ns")
    if not long_windows:
        raise MeasurementError(f"no long phi2 of {min_window * 1e9:.0f} ns or more")

    # measure every long phi2
    steps = []
    for start, fall in long_windows:
        # End the window just before phi2 falls, because S4's charge injection moves VO then.
        end = fall - final_lead
        step = np.interp(end, time, vo) - np.interp(start, time, vo)
        if abs(step) < min_step:
            raise MeasurementError(f"long phi2 at {start * 1e9:.1f} ns steps VO by {step:+.3f} V, "
                                   f"under {min_step} V")
        steps.append(step_parameters(time, vo, start, end, linear_margin, **fit))

    # require a step each way
    for direction in ("up", "down"):
        if not any(s["direction"] == direction for s in steps):
            raise MeasurementError(f"no {direction} step in a long phi2")

    # take the worst over the steps
    slowest = max(steps, key=lambda s: s["tau"])
    weakest = min(steps, key=lambda s: s["slew"])
    summary = {
        "tau": slowest["tau"],
        "tau_step": steps.index(slowest),
        "slew": weakest["slew"],
        "slew_step": steps.index(weakest),
        "slew_linear": weakest["linear"],
        "phase": float(np.median(phases)),
        "phases": len(phases),
    }
    return summary, steps
