# Modulator model

from dataclasses import dataclass, field, replace
import math

import numpy as np

CS = 0.5e-12
CI = 1e-12
VREFP = 1.1
VREFN = 0.3
VCM = 0.7
FS = 10.24e6
PERIOD = 1 / FS
RATIO = 64
WORD_BITS = 13
BOLTZMANN = 1.380649e-23

# 0 dBFS is a 0.4 V sine about mid-scale, so -6 dBFS is 0.2 V
FULL_SCALE_AMPLITUDE = 0.4
TONE_AMPLITUDE = 0.2

# disturbance on VDD that the supply term refers to the input
SUPPLY_TONE_V = 0.02
SUPPLY_TONE_HZ = 50e3


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner; the defaults are the ideal loop."""
    ratio: float = CS / CI            # Cs/CI as drawn from the kit's capacitors (psrr, signal gain at 1 MHz)
    gain: float = math.inf            # OTA DC gain A, V/V (ota_ac)
    cp: float = 0.0                   # capacitance at the virtual ground, F (ota_ac)
    tau: float = 0.0                  # linear settling time constant, s (settle)
    slew: float = math.inf            # slew rate, V/s (settle)
    dead: float = 0.0                 # time lost at the start of phi2, s (settle)
    phase: float = 44e-9              # phi2 from the phi2d edge to its end, s (settle)
    ota_noise: float = 0.0            # white OTA noise at the virtual ground per clock, V rms, an estimate (.noise)
    ota_excess: tuple = ()            # (frequency, V^2/Hz) of OTA noise above its white floor, an estimate (.noise)
    offset: float = 0.0               # input-referred offset of the held integrator, V (supply_step)
    rejection: float = math.inf       # input-referred supply rejection at 50 kHz, V/V (psrr)
    comparator_offset: float = 0.0    # comparator threshold against VCM, V (comparator threshold run)
    source_residue: float = 0.0       # part of the step from the last reference left on Cs after phi1 (adc)
    temperature: float = 27.0         # C


@dataclass(frozen=True)
class Terms:
    """Which effects the loop carries; every one is on unless switched off."""
    leak: bool = True
    settling: bool = True
    ktc: bool = True
    ota_noise: bool = True
    comparator: bool = True
    supply: bool = True
    offset: bool = True
    source: bool = True

    @classmethod
    def none(cls):
        return cls(**{name: False for name in cls.__dataclass_fields__})

    @classmethod
    def deterministic(cls):
        return cls(ktc=False, ota_noise=False, supply=False)


TERM_SEEDS = {"ktc": 1, "ota_noise": 2}


# Finite gain, from charge conservation on the virtual-ground node
#   VO[n+1] (CI (A + 1) + Cs + Cp) = VO[n] (CI (A + 1) + Cp) + Cs A (VIN[n] - VDAC[n])

def leak_and_gain(parameters, terms):
    cs = parameters.ratio * CI
    if not terms.leak or math.isinf(parameters.gain):
        return 1.0, parameters.ratio
    a, cp = parameters.gain, parameters.cp
    denominator = CI * (a + 1) + cs + cp
    return (CI * (a + 1) + cp) / denominator, cs * a / denominator


# Incomplete settling: slew at SR until the step is within SR tau, then exponential

def settled(step, parameters, terms):
    if not terms.settling or parameters.tau <= 0:
        return step
    available = parameters.phase - parameters.dead
    size = abs(step)
    linear = parameters.slew * parameters.tau
    if size <= linear:
        return step * (1 - math.exp(-available / parameters.tau))
    slewing = size / parameters.slew - parameters.tau
    if slewing >= available:
        return math.copysign(parameters.slew * available, step)
    residual = linear * math.exp(-(available - slewing) / parameters.tau)
    return step - math.copysign(residual, step)


def step_time(size, moved, tau, slew):
    """Time after the dead time for the model's step of size to have moved by moved."""
    linear = slew * tau
    if size <= linear:
        return -tau * math.log(1 - moved / size)
    slewing = size / slew - tau
    if moved <= slew * slewing:
        return moved / slew
    return slewing + tau * math.log(linear / (size - moved))


# Source settling: phi1 leaves e of the step from the last phi2's reference on Cs
#   sampled = VIN[n] + e (VDAC[n-1] - VIN[n])

def source_sampled(vin, previous, parameters, terms):
    if not terms.source or previous is None:
        return vin
    return vin + parameters.source_residue * (previous - vin)


# Input-referred sequences, each seeded on its own

def ktc_noise(count, parameters, seed):
    # both phases sample onto Cs
    sigma = math.sqrt(2 * BOLTZMANN * (parameters.temperature + 273.15) / CS)
    return np.random.default_rng([seed, TERM_SEEDS["ktc"]]).normal(0.0, sigma, count)


def ota_noise(count, parameters, seed):
    """An estimate from .noise: the white floor sampled each clock, plus the excess
    (mostly flicker) shaped from its own spectrum.

    The OTA's input noise at the virtual ground when S4 opens is left on CI as the
    charge Cs v_n, so it enters the loop unscaled, like an input-referred offset.
    """
    rng = np.random.default_rng([seed, TERM_SEEDS["ota_noise"]])
    white = rng.normal(0.0, parameters.ota_noise, count)
    if not parameters.ota_excess:
        return white
    return white + shaped_noise(count, parameters.ota_excess, rng)


def shaped_noise(count, spectrum, rng):
    """Gaussian sequence whose one-sided density follows spectrum, zero outside it."""
    frequency = np.fft.rfftfreq(count, PERIOD)
    known_f, known_psd = (np.asarray(column, dtype=float) for column in zip(*spectrum))
    psd = np.interp(np.log(np.maximum(frequency, known_f[0])), np.log(known_f), known_psd, right=0.0)

    # extend the lowest point as 1/f below the spectrum's start
    low = frequency < known_f[0]
    psd[low] = known_psd[0] * known_f[0] / np.maximum(frequency[low], frequency[1])
    psd[0] = 0.0

    # each bin's expected |X|^2 is psd fs N / 2
    scale = np.sqrt(psd * FS * count / 4)
    spectrum_bins = scale * (rng.normal(size=len(frequency)) + 1j * rng.normal(size=len(frequency)))
    return np.fft.irfft(spectrum_bins, n=count)


def supply_coupling(count, parameters):
    n = np.arange(count)
    return SUPPLY_TONE_V / parameters.rejection * np.sin(2 * np.pi * SUPPLY_TONE_HZ * PERIOD * n)


def offset(count, parameters):
    return np.full(count, parameters.offset)


def injected(count, parameters, terms, seed):
    """Every input-referred term by name, zero where switched off."""
    zero = np.zeros(count)
    return {
        "ktc": ktc_noise(count, parameters, seed) if terms.ktc else zero,
        "ota_noise": ota_noise(count, parameters, seed) if terms.ota_noise else zero,
        "offset": offset(count, parameters) if terms.offset else zero,
        "supply": supply_coupling(count, parameters) if terms.supply else zero,
    }


# The loop from reset
#   phi2 0 follows the first whole phi1 after the release with BIT held at 0,
#   so it always takes VREFN. Bit n >= 1 is the decision on VO after phi2 n - 1.
#   Cs only samples the input through reset, so phi2 0 carries no earlier reference.

def run(vin, parameters=Parameters(), terms=Terms(), seed=1, bits=None, vo_start=0.0):
    """Return (bits, vo): BIT used in each phi2 and VO - VCM at its end.

    vin holds VIN for each phi2. Given bits, the loop is driven by them
    instead of its own comparator.
    """
    vin = np.asarray(vin, dtype=float)
    count = len(vin)
    signal = (vin - VCM).tolist()
    error = sum(injected(count, parameters, terms, seed).values()).tolist()
    p, g = leak_and_gain(parameters, terms)
    threshold = parameters.comparator_offset if terms.comparator else 0.0
    high, low = VREFP - VCM, VREFN - VCM

    chosen = np.zeros(count, dtype=int)
    vo = np.zeros(count)
    x = vo_start
    previous = None
    for n in range(count):
        if bits is not None:
            bit = int(bits[n])
        else:
            bit = 1 if (n > 0 and x > threshold) else 0
        chosen[n] = bit
        reference = high if bit else low
        sampled = source_sampled(signal[n], previous, parameters, terms)
        x = p * x + settled(g * (sampled + error[n] - reference), parameters, terms)
        vo[n] = x
        previous = reference
    return chosen, vo


def density(bits, count=128):
    """Ones-density of bits 1 to count, bit 0 being the forced first phi2."""
    bits = np.asarray(bits)
    if len(bits) < count + 1:
        raise ValueError(f"{len(bits)} bits, {count + 1} needed")
    return float(bits[1:count + 1].mean())


def tone(count, bin_index, record, amplitude=TONE_AMPLITUDE, centre=VCM):
    n = np.arange(count)
    return centre + amplitude * np.sin(2 * np.pi * bin_index * n / record)


# The decimator's filter: a second-order CIC dividing by 64 in 13-bit wrap-around
# arithmetic, one word at every 64th bit. The first word's window reaches before
# the first bit, so words[FIRST_WHOLE_WORD] is the first whose 127 bits all follow it.

FIRST_WHOLE_WORD = 1


def decimate(bits, ratio=RATIO, width=WORD_BITS):
    mask = (1 << width) - 1
    integrator1 = integrator2 = sample = comb1 = 0
    words = []
    for n, bit in enumerate(bits, 1):
        integrator1 = (integrator1 + int(bit)) & mask
        integrator2 = (integrator2 + integrator1) & mask
        if n % ratio == 0:
            difference = (integrator2 - sample) & mask
            sample = integrator2
            words.append((difference - comb1) & mask)
            comb1 = difference
    return words
