# Input-referred supply rejection

import numpy as np

from sibtel.waveform import MeasurementError, check_record


def magnitude_at(frequency, magnitude, at_hz):
    frequency, (magnitude,) = check_record(frequency, magnitude)
    if frequency[0] <= 0:
        raise MeasurementError("frequency sweep starts at or below 0 Hz")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(
            f"{at_hz:g} Hz is outside the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(frequency), np.abs(magnitude)))


def rejection_db(frequency, h_vdd, h_in, at_hz, level, expected_level, expected_h_in=0.5,
                 max_offset=20e-3, tolerance=0.05):
    # Pass tolerance=None well above the band, where the loop no longer holds |H_in| at Cs/CI.
    # refuse an operating point off its level, because the AC figures then describe another circuit
    if abs(level - expected_level) > max_offset:
        raise MeasurementError(
            f"operating point is off: {(level - expected_level) * 1e3:.1f} mV from its level, "
            f"limit {max_offset * 1e3:.0f} mV")

    # check the signal gain before dividing by it
    gain_in = magnitude_at(frequency, h_in, at_hz)
    gain_vdd = magnitude_at(frequency, h_vdd, at_hz)
    if tolerance is not None and abs(gain_in - expected_h_in) > tolerance * expected_h_in:
        raise MeasurementError(
            f"|H_in| at {at_hz:g} Hz is {gain_in:.4g}, more than {tolerance:.0%} from {expected_h_in:g}")
    if gain_vdd <= 0:
        raise MeasurementError(f"|H_vdd| at {at_hz:g} Hz is zero")

    return float(20 * np.log10(gain_in / gain_vdd))
