# SNDR and in-band power

import math
import operator

import numpy as np

from sibtel.model import FULL_SCALE_AMPLITUDE
from sibtel.waveform import MeasurementError

# A coherent tone under a periodic Hann window has its neighbours at exactly half
# its amplitude. A departure of 0.02 refuses a tone about 0.03 bin off its bin.
SIGNATURE_TOLERANCE = 0.02


def whole(value, name, least):
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} {value!r} is not an integer") from None
    if number < least:
        raise MeasurementError(f"{name} {number} is below {least}")
    return number


def power_spectrum(samples, record, discard, sample_rate, band_hz):
    """Return (power per bin of the one-sided spectrum, band edge bin, the record)."""
    record = whole(record, "record", 2)
    discard = whole(discard, "discard", 0)
    if not sample_rate > 0 or not band_hz > 0:
        raise MeasurementError(f"sample rate {sample_rate} Hz and band {band_hz} Hz must be positive")

    # take the record after the discarded start
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("samples must form one sequence")
    if len(samples) < discard + record:
        raise MeasurementError(f"{len(samples)} samples, {discard + record} needed "
                               f"({discard} discarded and a record of {record})")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("NaN or infinite sample")
    taken = samples[discard:discard + record]

    # Round the edge up by a hair first, because band_hz / sample_rate * record can land just below a whole bin.
    edge = math.floor(band_hz / sample_rate * record + 1e-9)
    if edge > record // 2:
        raise MeasurementError(f"band edge bin {edge} lies past Nyquist, bin {record // 2}")

    # Scale by the window's own power, so that white noise keeps its variance and a
    # coherent sine of amplitude A sums to A^2 / 2 over its three bins.
    window = np.hanning(record + 1)[:record]
    power = 2 * np.abs(np.fft.rfft(taken * window)) ** 2 / (record * np.sum(window ** 2))

    # count DC and Nyquist once, as they have no mirror image
    power[0] /= 2
    if record % 2 == 0:
        power[-1] /= 2
    return power, edge, taken


def check_tone(power, tone_bin, halfwidth, edge, tolerance):
    peak = halfwidth + 1 + int(np.argmax(power[halfwidth + 1:edge + 1]))
    if peak != tone_bin:
        raise MeasurementError(f"largest in-band bin is {peak}, not the tone bin {tone_bin}")
    below, above = np.sqrt(power[[tone_bin - 1, tone_bin + 1]] / power[tone_bin])
    if max(abs(below - 0.5), abs(above - 0.5)) > tolerance:
        raise MeasurementError(
            f"tone is off bin {tone_bin}: its neighbours stand at {below:.3f} and {above:.3f} "
            f"of its amplitude, where 0.5 is due within {tolerance}")
    return float(below), float(above)


def dbfs(power, full_scale_amplitude):
    if not full_scale_amplitude > 0:
        raise MeasurementError(f"full-scale amplitude {full_scale_amplitude} is not positive")
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power / (full_scale_amplitude ** 2 / 2)))


def sndr(samples, tone_bin, record, discard, sample_rate, band_hz, halfwidth=3,
         full_scale_amplitude=None, tolerance=SIGNATURE_TOLERANCE):
    """Return (SNDR in dB, details) of the tone at tone_bin against the rest of the band."""
    tone_bin = whole(tone_bin, "tone bin", 0)
    halfwidth = whole(halfwidth, "halfwidth", 1)
    power, edge, taken = power_spectrum(samples, record, discard, sample_rate, band_hz)

    # place the signal bins between the DC bins and the band edge
    low, high = tone_bin - halfwidth, tone_bin + halfwidth
    if low <= halfwidth:
        raise MeasurementError(f"signal bins {low} to {high} reach the DC bins 0 to {halfwidth}")
    if high > edge:
        raise MeasurementError(f"signal bins {low} to {high} cross the band edge bin {edge}")

    # check that the tone is there and on its bin
    if np.ptp(taken) == 0:
        raise MeasurementError("record is constant, so it holds no tone")
    neighbours = check_tone(power, tone_bin, halfwidth, edge, tolerance)

    # sum signal and noise
    signal = float(power[low:high + 1].sum())
    noise_bins = np.r_[halfwidth + 1:low, high + 1:edge + 1]
    noise = float(power[noise_bins].sum())
    if noise == 0:
        raise MeasurementError("noise bins hold no power, so the SNDR has no bound")

    details = {
        "signal": signal,
        "noise": noise,
        "edge_bin": edge,
        "noise_bins": len(noise_bins),
        "neighbours": neighbours,
    }
    if full_scale_amplitude is not None:
        details["signal_dbfs"] = dbfs(signal, full_scale_amplitude)
        details["noise_dbfs"] = dbfs(noise, full_scale_amplitude)
    return float(10 * np.log10(signal / noise)), details


def worst_sndr(results):
    """Return (lowest SNDR in dB, its tone bin) of a mapping from tone bin to SNDR."""
    if not results:
        raise MeasurementError("no SNDR to pick from")
    values = {tone_bin: float(value) for tone_bin, value in results.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("NaN or infinite SNDR")
    tone_bin = min(values, key=values.get)
    return values[tone_bin], tone_bin


def inband_power_dbfs(sequence, record, discard, sample_rate, band_hz,
                      full_scale_amplitude=FULL_SCALE_AMPLITUDE, halfwidth=3):
    """Return (in-band power in dBFS, details) of an input-referred sequence in volts."""
    halfwidth = whole(halfwidth, "halfwidth", 1)
    power, edge, taken = power_spectrum(sequence, record, discard, sample_rate, band_hz)

    # Leave out bins 0 to halfwidth, as sndr does, because an offset costs no SNDR.
    # The offset is reported on its own, for the density.
    inband = float(power[halfwidth + 1:edge + 1].sum())
    details = {"power": inband, "offset": float(taken.mean()), "edge_bin": edge}
    return dbfs(inband, full_scale_amplitude), details
