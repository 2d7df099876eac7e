# SNDR and in-band power tests

import numpy as np
import pytest

from sibtel.model import Terms, run, tone
from sibtel.spectrum import inband_power_dbfs, sndr, worst_sndr
from sibtel.waveform import MeasurementError

# bitstream and word settings
BITS = {"record": 65536, "discard": 1024, "sample_rate": 10.24e6, "band_hz": 80e3}
WORDS = {"record": 1024, "discard": 16, "sample_rate": 160e3, "band_hz": 80e3}
SEEDS = range(16)
AMPLITUDE = 0.2


def sine(settings, tone_bin, amplitude=AMPLITUDE):
    n = np.arange(settings["discard"] + settings["record"])
    return amplitude * np.sin(2 * np.pi * tone_bin * n / settings["record"])


def white(settings, sigma, seed):
    return np.random.default_rng(seed).normal(0.0, sigma, settings["discard"] + settings["record"])


def noise_fraction(settings, halfwidth=3, tone_bin=None):
    # Count the in-band noise bins, the Nyquist bin as half because it has no mirror image.
    half = settings["record"] // 2
    edge = int(settings["band_hz"] / settings["sample_rate"] * settings["record"])
    bins = edge - halfwidth - (0 if tone_bin is None else 2 * halfwidth + 1)
    return (bins - (0.5 if edge == half else 0.0)) / half


def sigma_for(settings, target_db, tone_bin=97, amplitude=AMPLITUDE):
    return np.sqrt(amplitude ** 2 / 2 / 10 ** (target_db / 10) / noise_fraction(settings, tone_bin=tone_bin))


def mean_sndr(settings, tone_bin, amplitude, sigma):
    return np.mean([sndr(sine(settings, tone_bin, amplitude) + white(settings, sigma, seed), tone_bin, **settings)[0]
                    for seed in SEEDS])


@pytest.mark.parametrize("name, settings", [("bitstream", BITS), ("words", WORDS)])
def test_tone_in_white_noise_gives_its_sndr(name, settings):
    sigma = sigma_for(settings, 40.0)
    print(f"{name}: 0.2 V tone at bin 97 in white noise of {sigma * 1e3:.3f} mV, 40 dB by hand, {len(SEEDS)} seeds")
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / (sigma ** 2 * noise_fraction(settings, tone_bin=97)))
    assert expected == pytest.approx(40.0, abs=1e-9)
    assert mean_sndr(settings, 97, AMPLITUDE, sigma) == pytest.approx(expected, abs=0.3)

    print(f"{name}: doubling the noise and halving the tone each cost 6 dB")
    assert mean_sndr(settings, 97, AMPLITUDE, 2 * sigma) == pytest.approx(expected - 6.02, abs=0.3)
    assert mean_sndr(settings, 97, AMPLITUDE / 2, sigma) == pytest.approx(expected - 6.02, abs=0.3)


def test_signal_and_noise_powers_are_in_volts_squared():
    print("bitstream: signal power A^2 / 2 and noise in dBFS against 0.4 V")
    sigma = sigma_for(BITS, 40.0)
    _, details = sndr(sine(BITS, 97) + white(BITS, sigma, 0), 97, **BITS, full_scale_amplitude=0.4)
    assert details["signal"] == pytest.approx(AMPLITUDE ** 2 / 2, rel=0.01)
    assert details["signal_dbfs"] == pytest.approx(20 * np.log10(AMPLITUDE / 0.4), abs=0.01)
    assert details["edge_bin"] == 512
    assert details["noise_bins"] == 502
    assert details["noise_dbfs"] == pytest.approx(details["signal_dbfs"] - 40.0, abs=1.0)


IDEAL = {31: 46.33, 97: 46.93, 199: 46.28, 307: 48.07, 401: 52.02}


@pytest.fixture(scope="module")
def ideal_bits():
    print("running the ideal loop at the five tones")
    count = BITS["discard"] + BITS["record"]
    return {k: run(tone(count, k, BITS["record"]), terms=Terms.none())[0] for k in IDEAL}


@pytest.mark.parametrize("tone_bin", list(IDEAL))
def test_ideal_loop_sndr(ideal_bits, tone_bin):
    print(f"ideal first-order loop at bin {tone_bin}")
    bits = ideal_bits[tone_bin]
    mapped, _ = sndr(2 * bits - 1, tone_bin, **BITS)
    assert mapped == pytest.approx(IDEAL[tone_bin], abs=0.05)

    # DC is left out, so bits 0 and 1 read the same
    plain, _ = sndr(bits, tone_bin, **BITS)
    assert plain == pytest.approx(mapped, abs=1e-6)


def test_ideal_loop_worst_is_bin_199(ideal_bits):
    print("picking the worst of the five ideal tones")
    results = {k: sndr(2 * bits - 1, k, **BITS)[0] for k, bits in ideal_bits.items()}
    value, tone_bin = worst_sndr(results)
    assert tone_bin == 199
    assert value == pytest.approx(46.28, abs=0.05)


@pytest.mark.parametrize("order", [[44.0, 46.3, 48.1], [48.1, 46.3, 44.0], [46.3, 44.0, 48.1]])
def test_worst_sndr_in_any_order(order):
    print(f"picking the lowest of {order}")
    results = dict(zip([31, 97, 199], order))
    value, tone_bin = worst_sndr(results)
    assert value == 44.0
    assert results[tone_bin] == 44.0


def test_worst_sndr_refuses_empty_or_nan():
    print("refusing no SNDR and a NaN SNDR")
    with pytest.raises(MeasurementError, match="no SNDR"):
        worst_sndr({})
    with pytest.raises(MeasurementError, match="NaN"):
        worst_sndr({31: 46.3, 97: float("nan")})


@pytest.mark.parametrize("offset", [0.5, 0.25])
def test_tone_off_its_bin_is_refused(offset):
    print(f"refusing a tone at bin {31 + offset}")
    samples = sine(BITS, 31 + offset) + white(BITS, 1e-4, 0)
    for tone_bin in (31, 32):
        with pytest.raises(MeasurementError, match="off bin|largest in-band bin"):
            sndr(samples, tone_bin, **BITS)


def test_wrong_tone_bin_is_refused():
    print("refusing bin 97 for a tone at bin 199")
    with pytest.raises(MeasurementError, match="largest in-band bin is 199"):
        sndr(sine(BITS, 199), 97, **BITS)


@pytest.mark.parametrize("tone_bin", [97.5, 97.0, "97"])
def test_non_integer_bin_is_refused(tone_bin):
    print(f"refusing tone bin {tone_bin!r}")
    with pytest.raises(MeasurementError, match="not an integer"):
        sndr(sine(BITS, 97), tone_bin, **BITS)


def test_signal_band_past_band_edge_or_on_dc_is_refused():
    print("refusing signal bins across bin 512 and over the DC bins")
    with pytest.raises(MeasurementError, match="cross the band edge"):
        sndr(sine(BITS, 510), 510, **BITS)
    with pytest.raises(MeasurementError, match="reach the DC bins"):
        sndr(sine(BITS, 6), 6, **BITS)


def test_short_record_is_refused():
    print("refusing 65536 samples where 66560 are needed")
    with pytest.raises(MeasurementError, match="66560 needed"):
        sndr(sine(BITS, 97)[:65536], 97, **BITS)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_nan_or_infinite_sample_is_refused(bad):
    print(f"refusing a sample of {bad}")
    samples = sine(BITS, 97)
    samples[5000] = bad
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        sndr(samples, 97, **BITS)


def test_missing_tone_is_refused():
    print("refusing pure noise and a constant record")
    with pytest.raises(MeasurementError, match="off bin|largest in-band bin"):
        sndr(white(BITS, 1e-3, 3), 97, **BITS)
    with pytest.raises(MeasurementError, match="constant"):
        sndr(np.ones(BITS["discard"] + BITS["record"]), 97, **BITS)


def test_band_past_nyquist_is_refused():
    print("refusing a 100 kHz band at 160 kHz")
    with pytest.raises(MeasurementError, match="past Nyquist"):
        sndr(sine(WORDS, 97), 97, **{**WORDS, "band_hz": 100e3})


@pytest.mark.parametrize("name, settings", [("bitstream", BITS), ("words", WORDS)])
def test_white_noise_gives_its_inband_power(name, settings):
    sigma = 130e-6
    expected = 10 * np.log10(sigma ** 2 * noise_fraction(settings) / (0.4 ** 2 / 2))
    print(f"{name}: white noise of 130 uV, {expected:.3f} dBFS by hand, {len(SEEDS)} seeds")
    powers = [inband_power_dbfs(white(settings, sigma, seed), **settings)[1]["power"] for seed in SEEDS]
    assert 10 * np.log10(np.mean(powers) / 0.08) == pytest.approx(expected, abs=0.2)
    if settings is BITS:
        assert expected == pytest.approx(-84.84, abs=0.01)

    print(f"{name}: twice the noise reads 6 dB more")
    dbfs, _ = inband_power_dbfs(white(settings, sigma, 0), **settings)
    double, _ = inband_power_dbfs(white(settings, 2 * sigma, 0), **settings)
    assert double - dbfs == pytest.approx(6.02, abs=0.01)


def test_sine_gives_its_inband_power():
    print("a 0.1 mV sine at 50 kHz reads 20 log10(0.1 mV / 0.4 V)")
    n = np.arange(BITS["discard"] + BITS["record"])
    wave = 0.1e-3 * np.sin(2 * np.pi * 50e3 / BITS["sample_rate"] * n)
    dbfs, _ = inband_power_dbfs(wave, **BITS)
    assert dbfs == pytest.approx(20 * np.log10(0.1e-3 / 0.4), abs=0.1)
    double, _ = inband_power_dbfs(2 * wave, **BITS)
    assert double - dbfs == pytest.approx(6.02, abs=0.01)

    print("a sine at 100 kHz lies outside the band")
    outside, _ = inband_power_dbfs(0.1e-3 * np.sin(2 * np.pi * 100e3 / BITS["sample_rate"] * n), **BITS)
    assert outside < -150


def test_offset_is_reported_apart():
    print("a 2 mV offset has no in-band power and is reported on its own")
    n = BITS["discard"] + BITS["record"]
    dbfs, details = inband_power_dbfs(np.full(n, 2e-3), **BITS)
    assert dbfs < -150
    assert details["offset"] == pytest.approx(2e-3, rel=1e-9)

    wave = 0.1e-3 * np.sin(2 * np.pi * 50e3 / BITS["sample_rate"] * np.arange(n))
    alone, _ = inband_power_dbfs(wave, **BITS)
    with_offset, details = inband_power_dbfs(wave + 2e-3, **BITS)
    assert with_offset == pytest.approx(alone, abs=1e-6)
    assert details["offset"] == pytest.approx(2e-3, abs=1e-6)


def test_inband_power_refuses_garbled_sequence():
    print("refusing a NaN in the record, a NaN in the discarded start and a short sequence")
    for index in (5000, 100):
        sequence = white(BITS, 130e-6, 0)
        sequence[index] = np.nan
        with pytest.raises(MeasurementError, match="NaN"):
            inband_power_dbfs(sequence, **BITS)
    with pytest.raises(MeasurementError, match="needed"):
        inband_power_dbfs(white(BITS, 130e-6, 0)[:1000], **BITS)
