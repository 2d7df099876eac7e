# Source sweep corner and input level tests

import importlib.util
import shutil
from pathlib import Path

import pytest

from sibtel import source_sweep
from sibtel.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

ADC_DECK = """* adc stand-in
.param channel=0
.param rsource=10000
.param vin=0.8 trel={3.3*tclk}
"""
MUX_DECK = "* mux_psrr stand-in\n.param channel=0\n.param rsource=10000\n"


def load_script():
    spec = importlib.util.spec_from_file_location("sweep_source", ROOT / "scripts" / "sweep_source.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


@pytest.fixture
def script():
    return load_script()


def decks(folder, adc=ADC_DECK):
    folder.mkdir()
    (folder / "adc.sp").write_text(adc)
    (folder / "mux_psrr.sp").write_text(MUX_DECK)
    return folder


# Corner option

def test_corner_defaults_to_tt(script):
    options = script.parse([])
    assert options.corner == "tt"
    assert not options.dry_run
    assert script.Sweep(options.corner).folder == ROOT / "build" / "sweep_source" / "tt"


def test_each_corner_has_its_own_folder_and_runs(script):
    sweep = script.Sweep(script.parse(["--corner", "ss_hot"]).corner)
    assert sweep.table == ROOT / "build" / "sweep_source" / "ss_hot" / "source_sweep.csv"
    command = sweep.command("adc", "adc-10k", {"channel": 0, "rsource": "10000"})
    assert command == ["signoff", "sim", "signoff/sibtel.toml", "adc", "--corner", "ss_hot",
                       "--out", "build/sweep_source/ss_hot/adc-10k", "-j", "1",
                       "--at", "channel=0", "--at", "rsource=10000"]


def test_unknown_corner_is_refused(script, capsys):
    with pytest.raises(SystemExit) as stop:
        script.parse(["--corner", "ss"])
    assert stop.value.code == 2
    assert "invalid choice" in capsys.readouterr().err


def test_corners_come_from_the_locked_limits():
    assert source_sweep.read_corners() == ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "sndr"\n')
    with pytest.raises(MeasurementError, match="no corners read"):
        source_sweep.read_corners(path)


# Dry run

def test_dry_run_checks_the_decks_and_runs_nothing(script, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(script, "BENCHES", decks(tmp_path / "benches"))
    monkeypatch.setattr(script.subprocess, "run", lambda *args, **kwargs: pytest.fail("a run was started"))
    assert script.main(["--corner", "ss_hot", "--dry-run"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    runs = [line for line in lines if "would run" in line]
    assert len(runs) == 1 + 2 * len(source_sweep.RESISTANCES)
    assert all("--corner ss_hot" in line for line in runs)
    assert runs[0].endswith("--out build/sweep_source/ss_hot/adc-10k-vin1.05 -j 1 "
                            "--at channel=0 --at rsource=10000 --at vin=1.05")


def test_deck_without_the_vin_parameter_stops_the_sweep(script, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(script, "BENCHES", decks(tmp_path / "benches", ADC_DECK.replace(".param vin=0.8 ", ".param ")))
    monkeypatch.setattr(script.subprocess, "run", lambda *args, **kwargs: pytest.fail("a run was started"))
    assert script.main(["--corner", "ss_hot"]) == 1
    assert "benches/adc.sp declares no .param vin" in capsys.readouterr().err


@pytest.mark.parametrize("text, declared", [
    (".param channel=0\n.PARAM RSource = 1k\n", {"channel", "rsource"}),
    (".param a=1 b={a==1 ? 2 : 3} c='a*2'\n", {"a", "b", "c"}),
    ("* .param vin=1\nVIN0 in0_src 0 dc {channel==0 ? 0.8 : 0.3}\n", set()),
])
def test_declared_parameters(tmp_path, text, declared):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    names = ["channel", "rsource", "a", "b", "c", "vin"]
    assert set(names) - set(source_sweep.undeclared(path, names)) == declared


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file is missing"):
        source_sweep.undeclared(tmp_path / "adc.sp", ["vin"])


# Input level of an adc run

def adc_run(tmp_path, case="adc_good", level=None):
    run = tmp_path / "adc" / "ss_hot_channel_0_rsource_10000_vin_1.05"
    run.mkdir(parents=True)
    if case is None:
        return run / "adc.txt"
    text = (CASES / case / "adc.txt").read_text()
    if level is not None:
        lines = text.splitlines()
        index = lines[0].split().index("vin")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[index] = f"{level(float(row[0])):.8e}"
        text = "\n".join([lines[0]] + [" " + "  ".join(row) for row in rows]) + "\n"
    (run / "adc.txt").write_text(text)
    return run / "adc.txt"


def test_input_level_of_the_run(tmp_path):
    assert source_sweep.read_input(adc_run(tmp_path), 0.8) == pytest.approx(0.8)


def test_input_that_the_deck_ignored_fails(tmp_path):
    with pytest.raises(MeasurementError, match="the input is 0.8000 V, where 1.05 V was asked"):
        source_sweep.read_input(adc_run(tmp_path), 1.05)


def test_moving_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="where it is DC"):
        source_sweep.read_input(adc_run(tmp_path, level=lambda time: 0.8 + 1e3 * time), 0.8)


@pytest.mark.parametrize("case, message", [("adc_garbled", "non-numeric"), (None, "file is missing")])
def test_bad_adc_run_fails(tmp_path, case, message):
    with pytest.raises(MeasurementError, match=message):
        source_sweep.read_input(adc_run(tmp_path, case), 0.8)


# Report

def point(rsource, residue, sndr):
    return {"rsource": rsource, "density": 0.6328, "residue": residue, "psrr_80k_db": 55.0, "sndr_db": sndr}


def test_residue_beside_the_high_input():
    table = [point(10e3, 0.0171, 46.0), point(20e3, 0.08, 43.0)]
    assert source_sweep.source_point(table)["residue"] == 0.0171
    lines = source_sweep.input_markdown("ss_hot", {1.05: 0.0243, 0.8: 0.0171}).splitlines()
    assert lines == ["| Input at 10 kOhm, ss_hot | Residue |", "|---|---|",
                     "| 0.8 V | 0.0171 |", "| 1.05 V | 0.0243 |"]


def test_table_without_the_datasheet_source_fails():
    with pytest.raises(MeasurementError, match="0 points at 10 kOhm"):
        source_sweep.source_point([point(20e3, 0.08, 43.0)])


RESIDUES = {10e3: 0.0171, 20e3: 0.06, 30e3: 0.12, 40e3: 0.18, 50e3: 0.23, 100e3: 0.38}
SNDR = {10e3: 46.0, 20e3: 45.0, 30e3: 43.0, 40e3: 41.0, 50e3: 39.0, 100e3: 33.0}


def recorded_runs(script, tmp_path, monkeypatch, honour_vin=True):
    monkeypatch.setattr(script, "ROOT", tmp_path)
    monkeypatch.setattr(script, "OUT", tmp_path / "build" / "sweep_source")
    monkeypatch.setattr(script, "BENCHES", decks(tmp_path / "benches"))
    asked = []

    def adc_record(folder, vin):
        folder.mkdir(parents=True)
        text = (CASES / "adc_good" / "adc.txt").read_text().replace("8.00000000e-01", f"{vin:.8e}")
        (folder / "adc.txt").write_text(text)

    # each run leaves what signoff leaves: values.csv, and the adc record with the printed figures
    def fake_simulate(self, bench, name, **settings):
        asked.append((bench, settings))
        spec = self.folder / name / "spec"
        rsource = float(settings.get("rsource", 10e3))
        vin = float(settings.get("vin", 0.8)) if honour_vin else 0.8
        residue = 0.0243 if vin == 1.05 else RESIDUES[rsource]
        if bench == "adc":
            run = spec / "adc" / f"{self.corner}_run"
            adc_record(run, vin)
            (run / "post.log").write_text(f"density = 0.6328\nresidue = {residue}\n")
            row, value = "density_mux", 0.6328
        elif bench == "mux_psrr":
            spec.mkdir(parents=True)
            row, value = "mux_supply_rejection", 61.0 - 10 * (rsource / 100e3)
        else:
            run = spec / "model" / f"{self.corner}_run"
            adc_record(run / "adc", vin)
            (run / "command.log").write_text(f"adc_residue = {residue}\nadc_density = 0.6328\n")
            row, value = "sndr_adc", SNDR[rsource]
        (spec / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},{self.corner},{value},,schematic\n")
        return spec

    monkeypatch.setattr(script.Sweep, "simulate", fake_simulate)
    return asked


def test_whole_sweep_on_recorded_runs(script, tmp_path, monkeypatch, capsys):
    asked = recorded_runs(script, tmp_path, monkeypatch)
    assert script.main(["--corner", "ss_hot"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert asked[0] == ("adc", {"channel": 0, "rsource": "10000", "vin": "1.05"})
    assert ("model", {"channel": 0, "rsource": "10000"}) in asked
    assert not [settings for bench, settings in asked if bench == "adc" and "vin" not in settings]

    report = (tmp_path / "build" / "sweep_source" / "ss_hot" / "source_sweep.md").read_text().splitlines()
    assert report[0] == "# Source sweep at ss_hot"
    assert report[-4:] == ["| Input at 10 kOhm, ss_hot | Residue |", "|---|---|",
                           "| 0.8 V | 0.0171 |", "| 1.05 V | 0.0243 |"]
    assert "| model SNDR | at least 44 | 24.5 kOhm |" in report
    table = source_sweep.read_csv(tmp_path / "build" / "sweep_source" / "ss_hot" / "source_sweep.csv")
    assert [row["rsource"] for row in table] == list(source_sweep.RESISTANCES)
    assert "residue at 10 kOhm and 1.05 V: 0.0243" in output


def test_sweep_stops_where_the_deck_ignored_vin(script, tmp_path, monkeypatch, capsys):
    asked = recorded_runs(script, tmp_path, monkeypatch, honour_vin=False)
    assert script.main(["--corner", "ss_hot"]) == 1
    assert "where 1.05 V was asked" in capsys.readouterr().err
    assert len(asked) == 1
    assert not (tmp_path / "build" / "sweep_source" / "ss_hot" / "source_sweep.md").exists()
