# Integrator output settling

import numpy as np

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


def worst_settle(time, vo, phi2, phi2d, vdd, band=4e-3, min_window=200e-9, min_step=0.1,
                 final_lead=1e-9):
    time, (vo, phi2, phi2d) = check_record(time, vo, phi2, phi2d)
    threshold = vdd / 2
    starts = crossings(time, phi2d, threshold)
    falls = crossings(time, phi2, threshold, rising=False)

    # measure every long phi2
    steps = []
    for start in starts:
        later = falls[falls > start]
        if len(later) == 0:
            continue

        # End the window just before phi2 falls, because S4's charge injection moves VO then.
        end = later[0] - final_lead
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
