# Clocked supply sensitivity from the drift of a held integrator

import numpy as np

from sibtel.waveform import MeasurementError, check_record


def drift_slope(cycles, vo, max_residual):
    slope, intercept = np.polyfit(cycles, vo, 1)
    residual = np.std(vo - (slope * cycles + intercept))
    if residual > max_residual:
        raise MeasurementError(
            f"VO drift is not a straight line: {residual * 1e3:.3f} mV rms about the fit, "
            f"limit {max_residual * 1e3:.3f} mV")
    return slope


def clocked_rejection(time, vo, vdd, period, step_time, gain=0.5, skip=0.8e-6, lead=5e-9,
                      min_cycles=10, min_step=10e-3, max_residual=0.5e-3, vcm=0.7, swing=0.4):
    time, (vo, vdd) = check_record(time, vo, vdd)
    if np.any(np.abs(vo - vcm) > swing):
        raise MeasurementError(f"VO leaves VCM +/- {swing} V, so the integrator is not held")

    # sample VO at the end of every phi2
    cycles = np.arange(1, int(time[-1] / period) + 1)
    at = cycles * period - lead
    held = np.interp(at, time, vo)
    supply = np.interp(at, time, vdd)

    # fit the drift before the step and after it has settled
    before = (at > skip) & (at < step_time)
    after = at > step_time + skip
    for name, chosen in (("before", before), ("after", after)):
        if np.count_nonzero(chosen) < min_cycles:
            raise MeasurementError(f"{np.count_nonzero(chosen)} cycles {name} the supply step, {min_cycles} needed")
    step = supply[after].mean() - supply[before].mean()
    if abs(step) < min_step:
        raise MeasurementError(f"supply step of {step * 1e3:.1f} mV is under {min_step * 1e3:.0f} mV")
    slope_before = drift_slope(cycles[before], held[before], max_residual)
    slope_after = drift_slope(cycles[after], held[after], max_residual)

    # refer the drift to the input through the integrator gain Cs/CI
    sensitivity = (slope_after - slope_before) / gain / step
    rejection = -20 * np.log10(max(abs(sensitivity), 1e-12))
    return rejection, {"offset": slope_before / gain, "sensitivity": sensitivity, "step": step}
