# Ones-density and DAC select overlap

import numpy as np

from sibtel.waveform import MeasurementError, check_record, crossings


def check_levels(vdd, **signals):
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    for name, signal in signals.items():
        if signal.min() < -0.25 * vdd or signal.max() > 1.25 * vdd:
            raise MeasurementError(f"{name} leaves the logic range 0 to {vdd} V")


def ones_density(time, clk, rsti, bit, vdd, bits=128):
    time, (clk, rsti, bit) = check_record(time, clk, rsti, bit)
    check_levels(vdd, clk=clk, rsti=rsti, bit=bit)
    threshold = vdd / 2

    # find the single release of the internal reset
    falls = crossings(time, rsti, threshold, rising=False)
    if len(falls) == 0:
        raise MeasurementError("RSTI never falls")
    if len(falls) > 1:
        raise MeasurementError(f"RSTI falls {len(falls)} times")
    release = falls[0]
    if np.any(crossings(time, rsti, threshold) > release):
        raise MeasurementError("RSTI rises again after its release")

    # sample BIT at each phi2 start
    edges = crossings(time, clk, threshold)
    edges = edges[edges > release]
    if len(edges) < bits + 1:
        raise MeasurementError(f"{len(edges)} rising CLK edges after the release, {bits + 1} needed")
    samples = (np.interp(edges[: bits + 1], time, bit) > threshold).astype(int)

    # bit 0 is the forced first phi2, outside the count
    pattern = samples[1:].tolist()
    ones = sum(pattern)
    return ones / bits, {"first_bit": int(samples[0]), "bits": pattern, "ones": ones, "edges": edges[: bits + 1]}


def overlap_count(time, selp, seln, vdd):
    time, (selp, seln) = check_record(time, selp, seln)
    check_levels(vdd, selp=selp, seln=seln)

    # count separate intervals with both selects on
    both = (selp > vdd / 2) & (seln > vdd / 2)
    return int(both[0]) + int(np.count_nonzero(~both[:-1] & both[1:]))
