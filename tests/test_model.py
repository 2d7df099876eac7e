# Modulator model tests

import math
import os
import stat
from dataclasses import replace

import numpy as np
import pytest

from sibtel import model
from sibtel import model_bench
from sibtel.spectrum import sndr
from sibtel.waveform import MeasurementError


def ideal(vin, count=129):
    return model.run(np.full(count, vin), terms=model.Terms.none())


# Counts from reset

def test_ideal_loop_counts_80_ones_for_0v8():
    bits, vo = ideal(0.8)
    assert model.density(bits) == 80 / 128
    assert bits[:9].tolist() == [0, 1, 1, 0, 1, 1, 0, 1, 0]
    assert vo[0] == pytest.approx(0.25)


def test_full_scale_ends_count_none_and_all():
    assert model.density(ideal(0.3)[0]) == 0.0
    assert model.density(ideal(1.1)[0]) == 1.0


def test_first_phi2_takes_vrefn_whatever_vo():
    bits, vo = model.run(np.full(5, 0.8), terms=model.Terms.none(), vo_start=0.3)
    assert bits[0] == 0
    assert vo[0] == pytest.approx(0.3 + 0.5 * (0.8 - 0.3))


def test_ideal_terms_reproduce_the_difference_equation():
    vin = model.tone(500, 31, 4096)
    bits, vo = model.run(vin, terms=model.Terms.none())
    x, expected = 0.0, []
    for n, value in enumerate(vin):
        bit = 1 if (n > 0 and x > 0) else 0
        x = x + 0.5 * (value - (1.1 if bit else 0.3))
        expected.append(x)
    assert np.array_equal(vo, np.array(expected))


def test_bits_given_drive_the_loop():
    given = np.array([0, 1, 1, 1, 1])
    bits, vo = model.run(np.full(5, 0.7), terms=model.Terms.none(), bits=given)
    assert bits.tolist() == given.tolist()
    assert vo.tolist() == pytest.approx([0.2, -0.0, -0.2, -0.4, -0.6])


def test_comparator_offset_moves_the_decision():
    parameters = model.Parameters(comparator_offset=0.3)
    only_comparator = replace(model.Terms.none(), comparator=True)
    bits, vo = model.run(np.full(3, 0.8), parameters, only_comparator)
    assert vo[0] == pytest.approx(0.25)
    assert bits[1] == 0
    assert model.run(np.full(3, 0.8), parameters, model.Terms.none())[0][1] == 1


# Terms

def test_finite_gain_leak_and_gain_error():
    parameters = model.Parameters(gain=1000.0, cp=0.3e-12)
    p, g = model.leak_and_gain(parameters, model.Terms())
    assert p == pytest.approx(1 - 0.5 / 1000, rel=1e-6)
    assert g == pytest.approx(0.5 * (1 - (1 + 0.5 + 0.3) / 1000), rel=1e-5)
    assert model.leak_and_gain(parameters, model.Terms.none()) == (1.0, 0.5)


def test_settling_linear_and_slewing():
    parameters = model.Parameters(tau=5e-9, slew=60e6, dead=4e-9, phase=44e-9)
    terms = model.Terms()

    # under SR tau the step settles exponentially over the phase less its dead time
    small = 0.2
    assert model.settled(small, parameters, terms) == pytest.approx(small * (1 - math.exp(-40 / 5)))

    # past it, slewing eats into the time left
    large = 0.6
    slewing = large / 60e6 - 5e-9
    residual = 60e6 * 5e-9 * math.exp(-(40e-9 - slewing) / 5e-9)
    assert model.settled(large, parameters, terms) == pytest.approx(large - residual)
    assert model.settled(-large, parameters, terms) == pytest.approx(-(large - residual))

    # a step beyond what slewing covers moves SR times the time left
    assert model.settled(0.6, replace(parameters, slew=5e6), terms) == pytest.approx(5e6 * 40e-9)


def test_settling_is_continuous_where_slewing_starts():
    parameters = model.Parameters(tau=5e-9, slew=60e6, phase=30e-9)
    edge = 60e6 * 5e-9
    below = model.settled(edge * (1 - 1e-9), parameters, model.Terms())
    above = model.settled(edge * (1 + 1e-9), parameters, model.Terms())
    assert above == pytest.approx(below, rel=1e-6)


def test_ktc_noise_has_its_sigma_and_a_fixed_seed():
    parameters = model.Parameters(temperature=27.0)
    first = model.ktc_noise(200000, parameters, seed=1)
    again = model.ktc_noise(200000, parameters, seed=1)
    sigma = math.sqrt(2 * model.BOLTZMANN * 300.15 / model.CS)
    assert np.array_equal(first, again)
    assert np.std(first) == pytest.approx(sigma, rel=0.01)


def test_supply_term_divides_by_the_rejection():
    parameters = model.Parameters(rejection=200.0)
    sequence = model.supply_coupling(65536, parameters)
    assert np.max(np.abs(sequence)) == pytest.approx(0.02 / 200, rel=1e-3)


def test_shaped_noise_follows_its_spectrum():
    rng = np.random.default_rng(3)
    spectrum = ((1e3, 4e-14), (1e6, 4e-14), (2e6, 0.0))
    sequence = model.shaped_noise(65536, spectrum, rng)
    frequency = np.fft.rfftfreq(65536, model.PERIOD)
    expected = np.sum(np.interp(np.log(np.maximum(frequency, 1e3)), np.log([1e3, 1e6, 2e6]), [4e-14, 4e-14, 0],
                                right=0.0)[frequency >= 1e3]) * frequency[1]
    assert np.var(sequence) == pytest.approx(expected, rel=0.15)



def test_source_residue_carries_the_last_reference():
    # worked by hand from VIN + e (VDAC[n-1] - VIN), relative to VCM
    parameters = model.Parameters(source_residue=0.5)
    only_source = replace(model.Terms.none(), source=True)
    bits, vo = model.run(np.full(3, 0.8), parameters, only_source)
    assert bits.tolist() == [0, 1, 0]
    assert vo.tolist() == pytest.approx([0.25, -0.025, 0.3])


def test_first_phi2_has_no_earlier_reference():
    parameters = model.Parameters(source_residue=0.5)
    assert model.source_sampled(0.1, None, parameters, model.Terms()) == 0.1
    assert model.source_sampled(0.1, -0.4, parameters, model.Terms()) == pytest.approx(-0.15)
    assert model.source_sampled(0.1, -0.4, parameters, model.Terms.none()) == 0.1


def every_term_parameters(**changes):
    return model.Parameters(gain=4000.0, cp=0.11e-12, tau=5e-9, slew=80e6, ota_noise=150e-6, offset=1e-3,
                            rejection=300.0, comparator_offset=0.2e-3, **changes)


def test_zero_source_residue_leaves_the_loop_unchanged():
    vin = model.tone(4096, 31, 4096)
    parameters = every_term_parameters()
    with_term = model.run(vin, parameters, model.Terms(), seed=1)
    without = model.run(vin, parameters, replace(model.Terms(), source=False), seed=1)
    assert np.array_equal(with_term[0], without[0])
    assert np.array_equal(with_term[1], without[1])


def test_no_terms_ignore_the_source_residue():
    vin = model.tone(4096, 31, 4096)
    loaded = model.run(vin, model.Parameters(source_residue=0.3), model.Terms.none())
    plain = model.run(vin, terms=model.Terms.none())
    assert np.array_equal(loaded[0], plain[0])
    assert np.array_equal(loaded[1], plain[1])


# The residue turns the noise transfer into (1 - z^-1) / (1 - e z^-2), so in-band
# noise rises by 20 log10(1 / (1 - e)) while the signal keeps a gain of 1. A 40 mV
# OTA noise dithers the loop's tones away; it passes through 1 / (1 - e z^-2) as well.

DITHER = 40e-3
DITHER_SEEDS = (1, 2, 3)
NOISE_TONE = 31


def inband_noise_and_signal(residue):
    terms = replace(model.Terms.none(), ota_noise=True, source=True)
    parameters = model.Parameters(ota_noise=DITHER, source_residue=residue)
    vin = model.tone(model_bench.DISCARD + model_bench.RECORD, NOISE_TONE, model_bench.RECORD)
    noise, signal = [], []
    for seed in DITHER_SEEDS:
        bits, _ = model.run(vin, parameters, terms, seed=seed)
        _, details = sndr(bits * 2.0 - 1.0, NOISE_TONE, model_bench.RECORD, model_bench.DISCARD, model.FS,
                          model_bench.BAND_HZ)
        noise.append(details["noise"])
        signal.append(details["signal"])
    return np.mean(noise), np.mean(signal)


def test_source_residue_raises_the_inband_noise_by_one_over_one_less_e():
    residue = 0.3
    noise, signal = inband_noise_and_signal(residue)
    clean_noise, clean_signal = inband_noise_and_signal(0.0)
    rise = 10 * math.log10(noise / clean_noise)
    signal_change = 10 * math.log10(signal / clean_signal)
    print(f"e = {residue}: in-band noise {rise:+.2f} dB (due {20 * math.log10(1 / (1 - residue)):+.2f} dB), "
          f"signal {signal_change:+.3f} dB")

    # e reversed gives -2.3 dB and e doubled +8.0 dB
    assert rise == pytest.approx(3.10, abs=0.5)
    assert signal_change == pytest.approx(0.0, abs=0.05)


def test_source_residue_keeps_the_density_within_a_count():
    only_source = replace(model.Terms.none(), source=True)
    for vin in np.round(np.arange(0.30, 1.1001, 0.05), 3):
        loaded = model.density(model.run(np.full(129, vin), model.Parameters(source_residue=0.3), only_source)[0])
        plain = model.density(ideal(vin)[0])
        assert abs(loaded - plain) <= 1 / 128, f"VIN {vin} V"


# Parameters from block runs

def test_noise_floor_over_the_closed_loop_bandwidth():
    frequency = np.logspace(3, 9, 121)
    density = np.full(len(frequency), 1e-16)
    found = model_bench.noise_parameters((frequency, density, 80e6), tau=3e-9)
    assert found["ota_noise"] == pytest.approx(math.sqrt(1e-16 / (4 * 3e-9)))
    assert max(value for _, value in found["ota_excess"]) == 0.0


def test_step_time_matches_the_model_settling():
    tau, slew = 4e-9, 50e6
    for size in (0.1, 0.4):
        time = model.step_time(size, size - 4e-3, tau, slew)
        parameters = model.Parameters(tau=tau, slew=slew, phase=time)
        assert size - model.settled(size, parameters, model.Terms()) == pytest.approx(4e-3, rel=1e-6)


def write(path, text):
    path.write_text(text)
    return path


def test_missing_noise_table_fails(tmp_path):
    figures = {"dc_gain_db": 70.0, "inn_cap_ff": 100.0, "ugf_mhz": 70.0}
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.ota_parameters(tmp_path, figures)


def test_missing_figure_fails(tmp_path):
    write(tmp_path / "ota_noise.txt", "frequency noise_density\n1e3 1e-8\n1e4 1e-8\n")
    with pytest.raises(MeasurementError, match="inn_cap_ff"):
        model_bench.ota_parameters(tmp_path, {"dc_gain_db": 70.0, "ugf_mhz": 70.0})


def test_garbled_noise_table_fails(tmp_path):
    write(tmp_path / "ota_noise.txt", "frequency noise_density\n1e3 1e-8\n1e4 oops\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        model_bench.ota_parameters(tmp_path, {"dc_gain_db": 70.0, "inn_cap_ff": 100.0, "ugf_mhz": 70.0})


def test_garbled_supply_step_fails(tmp_path):
    write(tmp_path / "supply_step.txt", "time vo\n0 0.7\n1e-9 0.7\n")
    with pytest.raises(MeasurementError, match="missing column vdd"):
        model_bench.offset_parameters(tmp_path)


def test_missing_modulator_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.transistor_run(tmp_path, 1.8)


def fake_ngspice(folder, text, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("text, code", [
    ("Error: no such vector vo", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("dc_gain_db = 70", 1),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, text, code):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, text, code)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(model_bench.SimulationError):
        model_bench.simulate("ota_ac", tmp_path, "header.spice", "cells.spice")


def test_clean_simulation_gives_its_figures(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, "dc_gain_db = 70.5\nugf = 7.4e+07")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    _, figures = model_bench.simulate("ota_ac", tmp_path, "header.spice", "cells.spice")
    assert figures == {"dc_gain_db": 70.5, "ugf": 7.4e7}


def test_deck_gets_header_netlist_and_one_thread():
    text = model_bench.prepare("ota_ac", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "switch_vg.spice" not in text
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


def test_capacitor_ratio_sets_the_gain():
    parameters = model.Parameters(ratio=0.502)
    assert model.leak_and_gain(parameters, model.Terms()) == (1.0, 0.502)
    bits, vo = model.run(np.full(2, 0.8), parameters, model.Terms.none())
    assert vo[0] == pytest.approx(0.502 * 0.5)


def psrr_tables(folder, h_in):
    frequency = np.logspace(3, 7, 81)
    rows = "\n".join(f"{f:.6e} {1e-3:.6e} {h_in:.6e}" for f in frequency)
    write(folder / "psrr.txt", "frequency h_vdd h_in\n" + rows + "\n")
    write(folder / "psrr_op.txt", "vo vcm\n0.7005 0.7\n")


def test_rejection_and_ratio_from_the_psrr_sweep(tmp_path):
    psrr_tables(tmp_path, 0.499)
    found, rejection = model_bench.rejection_parameters(tmp_path)
    assert found["ratio"] == pytest.approx(0.499)
    assert rejection == pytest.approx(20 * math.log10(0.499 / 1e-3))
    assert found["rejection"] == pytest.approx(0.499 / 1e-3)


def test_signal_gain_far_from_the_ratio_fails(tmp_path):
    psrr_tables(tmp_path, 0.45)
    with pytest.raises(MeasurementError):
        model_bench.rejection_parameters(tmp_path)
