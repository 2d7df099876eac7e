# Phi1 residue of the sampled voltage

import math

import numpy as np

from sibtel.density import check_levels
from sibtel.waveform import MeasurementError, check_record, crossings


def phi1_residue(time, phi1r, phi1d, phi2d, bp, tp, vin, vcm, vdd, after, count):
    time, (phi1r, phi1d, phi2d, bp, tp, vin, vcm) = check_record(time, phi1r, phi1d, phi2d, bp, tp, vin, vcm)
    check_levels(vdd, phi1r=phi1r, phi1d=phi1d, phi2d=phi2d)

    # Take each edge at 90% of the supply, before it starts, so the charge that
    # S2 and S3 inject as they open is not in the sample.
    near_top = 0.9 * vdd
    dac_ends = crossings(time, phi2d, near_top, rising=False)
    dac_ends = dac_ends[dac_ends > after]
    if len(dac_ends) < count:
        raise MeasurementError(f"{len(dac_ends)} PHI2D falls after {after * 1e9:.1f} ns, {count} needed")
    opens = crossings(time, phi1r, near_top, rising=False)
    closes = crossings(time, phi1d, vdd / 2)

    # pair each phi2 with the sample that ends the phi1 after it
    following = np.concatenate([dac_ends[1:], [np.inf]])
    dac_ends = dac_ends[:count]
    samples, windows = [], []
    for dac_end, next_dac_end in zip(dac_ends, following):
        sample = opens[(opens > dac_end) & (opens < next_dac_end)]
        if len(sample) != 1:
            raise MeasurementError(
                f"{len(sample)} PHI1R falls after the phi2 that ends at {dac_end * 1e9:.1f} ns, one expected")
        closed = closes[(closes > dac_end) & (closes < sample[0])]
        if len(closed) != 1:
            raise MeasurementError(f"{len(closed)} PHI1D rises before the sample at {sample[0] * 1e9:.1f} ns, "
                                   "one expected")
        samples.append(sample[0])
        windows.append(sample[0] - closed[0])
    samples = np.array(samples)

    # sampled voltage against the ideal one, and the step that it started from
    sampled = np.interp(samples, time, bp) - np.interp(samples, time, tp)
    vin_at = np.interp(samples, time, vin)
    error = sampled - (vin_at - np.interp(samples, time, vcm))
    start_offset = np.interp(dac_ends, time, bp) - vin_at

    # fit error = e (VDAC[n-1] - VIN) + c over both directions
    up = start_offset < 0
    if up.all() or not up.any():
        raise MeasurementError("every step goes the same way, so the fit has no slope")
    slope, offset = np.polyfit(start_offset, error, 1)

    # each direction on its own, through the origin
    def through_origin(mask):
        return float(np.sum(error[mask] * start_offset[mask]) / np.sum(start_offset[mask] ** 2))

    window = float(np.mean(windows))
    residue = float(slope)
    return {
        "residue": residue,
        "offset": float(offset),
        "residue_up": through_origin(up),
        "residue_down": through_origin(~up),
        "steps_up": int(np.count_nonzero(up)),
        "steps_down": int(np.count_nonzero(~up)),
        "window": window,
        "time_constant": window / math.log(1 / residue) if 0 < residue < 1 else None,
    }
