# ADC SNDR of the model bench tests

import math
import os
import shutil
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from sibtel import model
from sibtel import model_bench
from sibtel.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

# adc_good holds 48 up steps of 0.5 V at 3% and 80 down steps of 0.3 V at 2%
GOOD_RESIDUE = (0.5 * 0.03 + 0.3 * 0.02) / 0.8


# Residue of the adc run

def test_residue_from_the_recorded_adc_run():
    residue, density = model_bench.adc_run(CASES / "adc_good", 1.8)
    assert residue == pytest.approx(GOOD_RESIDUE, abs=1e-6)
    assert 0 < density < 1


def test_garbled_adc_record_fails():
    with pytest.raises(MeasurementError, match="non-numeric"):
        model_bench.adc_run(CASES / "adc_garbled", 1.8)


def test_missing_adc_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.adc_run(tmp_path, 1.8)


@pytest.mark.parametrize("figures, message", [
    ({"residue": 1.0, "density": 0.625}, "outside -1 to 1"),
    ({"residue": -1.2, "density": 0.625}, "outside -1 to 1"),
    ({"residue": math.nan, "density": 0.625}, "outside -1 to 1"),
    ({"density": 0.625}, "no residue"),
    ({"residue": 0.01}, "no density"),
])
def test_residue_out_of_range_or_absent_fails(monkeypatch, figures, message):
    monkeypatch.setattr(model_bench, "adc_figures", lambda work, vdd: figures)
    with pytest.raises(MeasurementError, match=message):
        model_bench.adc_run(Path("unused"), 1.8)


# SNDR with the source term

def test_adc_sndr_puts_the_residue_on_every_tone(monkeypatch):
    parameters = model.Parameters(gain=3000.0, offset=1e-3)
    calls = []

    def fake_run(vin, given, terms, seed):
        calls.append((given, terms, seed))
        return vin, None

    results = {31: 48.0, 97: 46.5, 199: 47.0, 307: 46.9, 401: 49.0}
    monkeypatch.setattr(model_bench.model, "run", fake_run)
    monkeypatch.setattr(model_bench, "bitstream_sndr", lambda bits, tone_bin: results[tone_bin])
    assert model_bench.adc_sndr(parameters, 0.3) == (46.5, 97)
    assert len(calls) == len(model_bench.TONES)
    for given, terms, seed in calls:
        assert given == replace(parameters, source_residue=0.3)
        assert terms == model.Terms()
        assert seed == 1


def test_adc_sndr_with_no_residue_is_the_plain_figure():
    parameters = model.Parameters()
    plain = {tone_bin: model_bench.bitstream_sndr(
        model.run(model_bench.tone_input(tone_bin), parameters, model.Terms(), seed=1)[0], tone_bin)
        for tone_bin in model_bench.TONES}
    worst = min(plain, key=plain.get)
    assert model_bench.adc_sndr(parameters, 0.0) == (plain[worst], worst)


def test_residue_lowers_the_adc_sndr():
    parameters = model.Parameters()
    plain, _ = model_bench.adc_sndr(parameters, 0.0)
    loaded, _ = model_bench.adc_sndr(parameters, 0.3)
    print(f"worst tone {plain:.2f} dB without the source term, {loaded:.2f} dB with e = 0.3")
    assert loaded < plain - 3


# The adc deck in the bench

def test_adc_deck_keeps_its_own_channel_and_source():
    assert model_bench.DECKS[0] == "adc"
    text = model_bench.prepare("adc", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".param channel=0" in lines
    assert ".param rsource=10000" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "$ROOT" not in text


def test_adc_deck_takes_the_settings_of_at():
    text = model_bench.prepare("adc", "header.spice", "cells.spice", {"channel": 3, "rsource": 20000, "vin": 1.05})
    lines = text.splitlines()
    assert ".param channel=3" in lines
    assert ".param rsource=20000" in lines
    assert ".param vin=1.05" in lines
    assert ".param rsource=10000" not in lines


def test_setting_without_a_param_line_fails():
    with pytest.raises(model_bench.SimulationError, match="declares no .param trim"):
        model_bench.prepare("adc", "header.spice", "cells.spice", {"trim": 1})


def test_settings_replace_assignments_only():
    lines = [".param a=1 vin=0.8 b={vin==0.8 ? 2 : 3}", "* .param vin=1 is a comment", "VIN x 0 dc {vin}"]
    changed, missing = model_bench.set_parameters(lines, {"vin": 1.05, "rsource": 2e4})
    assert changed == [".param a=1 vin=1.05 b={vin==0.8 ? 2 : 3}", *lines[1:]]
    assert missing == ["rsource"]


@pytest.mark.parametrize("environment, settings", [
    ({}, {}),
    ({"SIGNOFF_RSOURCE": "20000", "SIGNOFF_CHANNEL": "0"}, {"rsource": 20000.0, "channel": 0.0}),
    ({"SIGNOFF_VIN": " 1.05 ", "SIGNOFF_VDD": "1.8"}, {"vin": 1.05}),
])
def test_adc_settings_from_the_environment(environment, settings):
    assert model_bench.adc_settings(environment) == settings


@pytest.mark.parametrize("text", ["abc", "1k", "nan", "inf"])
def test_garbled_adc_setting_fails(text):
    with pytest.raises(MeasurementError, match="SIGNOFF_RSOURCE"):
        model_bench.adc_settings({"SIGNOFF_RSOURCE": text})


def test_simulation_reports_its_cpu_time(tmp_path, monkeypatch, capsys):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'channel = 0'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    _, figures = model_bench.simulate("adc", tmp_path, "header.spice", "cells.spice")
    assert figures == {"channel": 0.0}
    assert "adc: done in" in capsys.readouterr().err


# The whole bench on a bad adc run

def bench_environment(monkeypatch, tmp_path, adc_case):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    for name in model_bench.ADC_SETTINGS:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    adc = tmp_path / "adc"
    if adc_case:
        shutil.copytree(CASES / adc_case, adc)
    else:
        adc.mkdir()

    def fake_simulate(name, folder, header, netlist, settings=None):
        work = folder / name
        work.mkdir(exist_ok=True)
        return work, {}

    monkeypatch.setattr(model_bench, "simulate", fake_simulate)


@pytest.mark.parametrize("case, message", [("adc_garbled", "non-numeric"), (None, "adc.txt: file is missing")])
def test_bench_prints_no_figure_on_a_bad_adc_record(monkeypatch, tmp_path, capsys, case, message):
    bench_environment(monkeypatch, tmp_path, case)
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "adc.txt" in output.err
    assert message in output.err


def test_bench_prints_no_figure_on_a_residue_out_of_range(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "adc_good")
    monkeypatch.setattr(model_bench, "adc_figures", lambda work, vdd: {"residue": 1.5, "density": 0.625})
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the adc run's residue 1.5 lies outside -1 to 1" in output.err
