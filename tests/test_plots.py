# Datasheet plot tests

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import MUX_SWITCHING
from sibtel import source_sweep
from sibtel.model import FS, RATIO

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RESIDUE_LOG = "residue = 0.025\nresidue_up = 0.03\nresidue_down = 0.02\n"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


datasheet = load_script("datasheet")
source_resistance = load_script("source_resistance")


def test_decimator_taps_are_the_127_bit_triangle():
    taps = datasheet.decimator_taps()
    triangle = list(range(1, RATIO + 1)) + list(range(RATIO - 1, 0, -1))
    assert taps.tolist() == triangle
    assert taps.sum() == 4096


def test_droop_at_the_last_tone_and_the_band_edge():
    last_tone, edge = 401 * FS / 65536, 80e3
    droop = datasheet.droop_db([0.0, last_tone, edge])
    print(f"droop {droop[1]:.2f} dB at {last_tone / 1e3:.1f} kHz, {droop[2]:.2f} dB at 80 kHz")
    assert droop[0] == pytest.approx(0.0, abs=1e-9)
    assert droop[1] == pytest.approx(-4.6, abs=0.05)
    assert droop[2] == pytest.approx(-7.8, abs=0.05)


def test_phase_margin_is_read_as_ota_ac_printed_it(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ugf                 =  7.446058e+07\nugf_mhz = 74.4606\nphase_margin_deg = 71.154\n")
    figures = datasheet.read_figures(log, ["ugf_mhz", "phase_margin_deg"])
    assert figures == {"ugf_mhz": 74.4606, "phase_margin_deg": 71.154}
    log.write_text("ugf_mhz = 74.4606\n")
    with pytest.raises(datasheet.PlotError, match="no line for phase_margin_deg"):
        datasheet.read_figures(log, ["ugf_mhz", "phase_margin_deg"])


def test_missing_file_is_refused(tmp_path):
    (tmp_path / "ota_ac" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.PlotError, match="ota_ac.txt: file is missing"):
        datasheet.load(tmp_path)


def test_garbled_row_is_refused(tmp_path):
    table = tmp_path / "psrr.txt"
    table.write_text("frequency h_vdd h_in\n1e3 1e-4 0.5\n2e3 oops 0.5\n")
    with pytest.raises(datasheet.PlotError, match="psrr.txt:3: non-numeric value"):
        datasheet.read_columns(table, ["frequency", "h_vdd", "h_in"])


def test_source_curve_is_drawn(tmp_path):
    table = [{"rsource": r, "density": 0.625, "residue": e, "psrr_80k_db": p, "sndr_db": s}
             for r, e, p, s in ((10e3, 0.03, 58.0, 47.0), (20e3, 0.1, 52.0, 44.5),
                                (50e3, 0.4, 46.0, 38.0), (100e3, 0.6, 40.0, 30.0))]
    slow = [dict(row, residue=2 * row["residue"], sndr_db=row["sndr_db"] - 3) for row in table]
    limits = source_sweep.read_limits()
    sweeps = [(corner, rows, source_sweep.bounds(rows, limits)) for corner, rows in (("tt", table), ("ss_hot", slow))]
    picture = tmp_path / "source_resistance.png"
    source_resistance.draw(sweeps, picture, "synthetic")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_source_curve_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "source_sweep.csv"
    table.write_text("rsource,density,residue,psrr_80k_db,sndr_db\n10000,0.625,0.03,oops,47\n")
    assert source_resistance.main([f"tt={table}"]) == 1


def test_source_curve_refuses_a_table_without_its_corner(tmp_path):
    table = tmp_path / "source_sweep.csv"
    table.write_text("rsource,density,residue,psrr_80k_db,sndr_db\n10000,0.625,0.03,58,47\n")
    assert source_resistance.main([str(table)]) == 1


def mux_run(spec, case="mux_select_good", corners=("ss_cold",)):
    for corner in corners:
        folder = spec / "mux_select" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / case / "mux_select.txt", folder)


def adc_run(spec, case="adc_good", name="ss_cold_channel_0.0", log=RESIDUE_LOG):
    folder = spec / "adc" / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / case / "adc.txt", folder)
    if log is not None:
        (folder / "post.log").write_text(log)


def mux_curve_runs(spec):
    runs = {"mux": datasheet.load_mux(spec), "source": "synthetic"}
    runs["switching"] = {corner: [datasheet.channel_events(table, corner, change)
                                  for change, _ in datasheet.MUX_CHANGES]
                         for corner, table in runs["mux"].items()}
    return runs


def test_decoder_events_are_read_in_order(tmp_path):
    mux_run(tmp_path)
    runs = mux_curve_runs(tmp_path)
    print("reading break before make at both skewed changes")
    assert list(runs["mux"]) == ["ss_cold"]
    for (change, _), events in zip(datasheet.MUX_CHANGES, runs["switching"]["ss_cold"]):
        expected = MUX_SWITCHING[change]
        assert [(channel, on) for _, channel, on in events] == [(channel, on) for _, channel, on in expected]
        assert [at - change for at, _, _ in events] == pytest.approx([delay for delay, _, _ in expected], abs=1e-12)


def test_decoder_curve_is_drawn_with_both_corners(tmp_path):
    mux_run(tmp_path, corners=("ss_cold", "ff_hot"))
    runs = mux_curve_runs(tmp_path)
    assert list(runs["mux"]) == ["ss_cold", "ff_hot"]
    datasheet.draw_mux_select(runs, tmp_path)
    assert (tmp_path / "mux_select.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_decoder_record_garbled_or_missing_is_refused(tmp_path):
    mux_run(tmp_path / "garbled", case="mux_select_garbled")
    with pytest.raises(datasheet.PlotError, match="mux_select.txt:41: non-numeric value"):
        datasheet.load_mux(tmp_path / "garbled")

    # a corner folder without its record
    (tmp_path / "empty" / "mux_select" / "ss_cold").mkdir(parents=True)
    with pytest.raises(datasheet.PlotError, match="mux_select.txt: file is missing"):
        datasheet.load_mux(tmp_path / "empty")


def test_decoder_record_without_the_second_change_is_refused(tmp_path):
    mux_run(tmp_path)
    record = tmp_path / "mux_select" / "ss_cold" / "mux_select.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(line for line in lines if not line.split()[0].startswith("1.0")) + "\n")
    table = datasheet.load_mux(tmp_path)["ss_cold"]
    print(f"{len(table['time'])} rows kept, up to {table['time'][-1] * 1e9:.1f} ns")
    with pytest.raises(datasheet.PlotError, match="does not cover 999 to 1009 ns"):
        datasheet.channel_events(table, "ss_cold", 1000e-9)


def test_phi1_phases_leave_the_known_residue(tmp_path):
    adc_run(tmp_path)
    run = datasheet.load_adc(tmp_path)
    assert run["vdd"] == pytest.approx(1.8, abs=1e-9)
    assert run["figures"] == {"residue": 0.025, "residue_up": 0.03, "residue_down": 0.02}

    # 3% of a 0.5 V up step from VREFN and 2% of a 0.3 V down step from VREFP, both at 0.8 V in
    found = datasheet.phi1_phases(run["table"], run["vdd"])
    print(f"{len(found['phases'])} phi1 phases after the release")
    assert len(found["phases"]) >= 100
    for phase in found["phases"]:
        expected = -0.5 * 0.03 if phase["up"] else 0.3 * 0.02
        assert phase["step"] == pytest.approx(-0.5 if phase["up"] else 0.3, abs=1e-9)
        assert phase["error"] == pytest.approx(expected, abs=1e-9)
        assert phase["closed"] < phase["sample"] < phase["opened"]
    shown = datasheet.shown_phases(found)["shown"]
    assert len(shown) == datasheet.ADC_PHASES
    assert {phase["up"] for phase in shown} == {True, False}


def test_phi1_curve_is_drawn(tmp_path):
    adc_run(tmp_path)
    run = datasheet.load_adc(tmp_path)
    runs = {"adc": run, "source": "synthetic",
            "phases": datasheet.shown_phases(datasheet.phi1_phases(run["table"], run["vdd"]))}
    datasheet.draw_adc_phi1(runs, tmp_path)
    assert (tmp_path / "adc_phi1.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_phi1_run_garbled_or_missing_is_refused(tmp_path):
    adc_run(tmp_path / "garbled", case="adc_garbled")
    with pytest.raises(datasheet.PlotError, match="adc.txt:41: non-numeric value"):
        datasheet.load_adc(tmp_path / "garbled")

    adc_run(tmp_path / "no_log", log=None)
    with pytest.raises(datasheet.PlotError, match="post.log: file is missing"):
        datasheet.load_adc(tmp_path / "no_log")

    adc_run(tmp_path / "no_residue", log="residue_up = 0.03\nresidue_down = 0.02\n")
    with pytest.raises(datasheet.PlotError, match="no line for residue"):
        datasheet.load_adc(tmp_path / "no_residue")

    adc_run(tmp_path / "channel_3", name="ss_cold_channel_3.0")
    with pytest.raises(datasheet.PlotError, match="0 run folders for ss_cold at channel 0"):
        datasheet.load_adc(tmp_path / "channel_3")


def test_phi1_run_is_found_by_its_channel_alone(tmp_path):
    adc_run(tmp_path, name="ss_cold_channel_0")
    adc_run(tmp_path, name="ss_cold_channel_3")
    assert datasheet.adc_folder(tmp_path, "ss_cold", 0).name == "ss_cold_channel_0"
    adc_run(tmp_path, name="ss_cold_channel_0.0")
    with pytest.raises(datasheet.PlotError, match="2 run folders for ss_cold at channel 0"):
        datasheet.adc_folder(tmp_path, "ss_cold", 0)
