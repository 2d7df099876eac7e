# Datasheet plot tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sibtel import source_sweep
from sibtel.model import FS, RATIO

ROOT = Path(__file__).resolve().parent.parent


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
    found = source_sweep.bounds(table, source_sweep.read_limits())
    picture = tmp_path / "source_resistance.png"
    source_resistance.draw(table, found, picture, "synthetic")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_source_curve_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "source_sweep.csv"
    table.write_text("rsource,density,residue,psrr_80k_db,sndr_db\n10000,0.625,0.03,oops,47\n")
    assert source_resistance.main([str(table)]) == 1
