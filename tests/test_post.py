# Post command tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(bench, case, tmp_path, vdd="1.8", environment=None):
    folder = tmp_path / "run"
    if case is None:
        folder.mkdir()
    else:
        shutil.copytree(CASES / case, folder)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    print(f"running post {bench} on {case}")
    result = subprocess.run([sys.executable, "-m", "sibtel.post", bench], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def assert_failed(result, figures, expected=None):
    assert result.returncode != 0
    assert figures == (expected or {})
    assert len(result.stderr.strip().splitlines()[-1]) > 0
    assert "error" in result.stderr.strip().splitlines()[-1]
    assert "Traceback" not in result.stderr


def test_settle(tmp_path):
    result, figures = run_post("settle", "settle_good", tmp_path)
    assert result.returncode == 0, result.stderr
    # The down step loses 10 mV of charge injection at the previous phi2 fall.
    assert figures["settle_up_ns"] == pytest.approx(8 * math.log(100), abs=0.1)
    assert figures["settle_down_ns"] == pytest.approx(10.2 * math.log(97.5), abs=0.1)
    assert figures["settle_ns"] == figures["settle_down_ns"]
    assert figures["step_up_v"] == pytest.approx(0.4, abs=1e-4)
    assert figures["step_down_v"] == pytest.approx(0.39, abs=1e-4)


def test_modulator(tmp_path):
    result, figures = run_post("modulator", "modulator_good", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"density": 0.625, "first_bit": 0, "ones": 80, "dac_overlap": 0}


def test_psrr(tmp_path):
    result, figures = run_post("psrr", "psrr_good", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vo_error_mv"] == pytest.approx(3.0)
    assert figures["h_in_80k"] == pytest.approx(0.5)
    assert figures["psrr_80k_db"] == pytest.approx(60 - 10 * math.log10(1.0064), abs=0.02)
    assert figures["psrr_5m_db"] == pytest.approx(60 - 10 * math.log10(26), abs=0.1)


def test_psrr_off_operating_point(tmp_path):
    result, figures = run_post("psrr", "psrr_off_op", tmp_path)
    assert_failed(result, figures, {"vo_error_mv": pytest.approx(50.0), "h_in_80k": pytest.approx(0.5)})
    assert "operating point" in result.stderr


def test_psrr_off_h_in(tmp_path):
    result, figures = run_post("psrr", "psrr_off_h_in", tmp_path)
    assert_failed(result, figures, {"vo_error_mv": pytest.approx(3.0), "h_in_80k": pytest.approx(0.4)})
    assert "H_in" in result.stderr


def test_adc(tmp_path):
    result, figures = run_post("adc", "adc_good", tmp_path)
    assert result.returncode == 0, result.stderr
    window = (97.66 / 2 - 2.0 + 0.3 - 0.08)
    residue = (0.5 * 0.03 + 0.3 * 0.02) / 0.8
    assert figures == {
        "density": 0.625, "first_bit": 0, "ones": 80, "dac_overlap": 0,
        "residue": pytest.approx(residue, abs=1e-6),
        "residue_offset_mv": pytest.approx(-0.5 * 30 + 0.5 * residue * 1e3, abs=1e-4),
        "residue_up": pytest.approx(0.03, abs=1e-6),
        "residue_down": pytest.approx(0.02, abs=1e-6),
        "phi1_window_ns": pytest.approx(window, abs=1e-4),
        "phi1_tau_ns": pytest.approx(window / math.log(1 / residue), rel=1e-4),
    }


def test_mux_psrr(tmp_path):
    result, figures = run_post("mux_psrr", "mux_psrr_good", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sampled_error_mv"] == pytest.approx(1.2)
    assert figures["h_in_80k"] == pytest.approx(1.0)
    assert figures["psrr_80k_db"] == pytest.approx(60 - 10 * math.log10(1.0064), abs=0.02)
    assert figures["psrr_5m_db"] == pytest.approx(60 - 10 * math.log10(26), abs=0.1)


def test_mux_psrr_off_operating_point(tmp_path):
    result, figures = run_post("mux_psrr", "mux_psrr_off_op", tmp_path)
    assert_failed(result, figures, {"sampled_error_mv": pytest.approx(30.0), "h_in_80k": pytest.approx(1.0)})
    assert "operating point" in result.stderr


def test_mux_psrr_half_gain_is_refused(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "mux_psrr_good", folder)
    sweep = (folder / "mux_psrr.txt").read_text().splitlines()
    halved = [sweep[0]] + [" ".join(line.split()[:2] + ["5.00000000e-01"]) for line in sweep[1:]]
    (folder / "mux_psrr.txt").write_text("\n".join(halved) + "\n")
    result, figures = run_post("mux_psrr", None, tmp_path, environment={"SIGNOFF_DIR": str(folder)})
    assert_failed(result, figures, {"sampled_error_mv": pytest.approx(1.2), "h_in_80k": pytest.approx(0.5)})
    assert "H_in" in result.stderr


@pytest.mark.parametrize("bench, case, message", [
    ("settle", "settle_garbled", "NaN"),
    ("modulator", "modulator_garbled", "fields"),
    ("adc", "adc_garbled", "non-numeric"),
    ("psrr", "psrr_garbled", "not strictly increasing"),
    ("mux_psrr", "mux_psrr_garbled", "fields"),
])
def test_garbled_files_fail(tmp_path, bench, case, message):
    result, figures = run_post(bench, case, tmp_path)
    assert_failed(result, figures)
    assert message in result.stderr


@pytest.mark.parametrize("bench", ["settle", "modulator", "adc", "psrr", "mux_psrr"])
def test_missing_files_fail(tmp_path, bench):
    result, figures = run_post(bench, None, tmp_path)
    assert_failed(result, figures)
    assert "missing" in result.stderr


@pytest.mark.parametrize("bench", ["psrr", "mux_psrr"])
def test_missing_op_file_fails(tmp_path, bench):
    folder = tmp_path / "case"
    shutil.copytree(CASES / f"{bench}_good", folder)
    (folder / f"{bench}_op.txt").unlink()
    result, figures = run_post(bench, None, tmp_path, environment={"SIGNOFF_DIR": str(folder)})
    assert_failed(result, figures)
    assert f"{bench}_op.txt" in result.stderr


def test_wrong_supply_fails(tmp_path):
    result, figures = run_post("modulator", "modulator_good", tmp_path, vdd="0.9")
    assert_failed(result, figures)
    assert "logic range" in result.stderr


def test_missing_environment_fails(tmp_path):
    result, figures = run_post("settle", "settle_good", tmp_path, environment={"SIGNOFF_DIR": None})
    assert_failed(result, figures)
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result, figures = run_post("noise", "settle_good", tmp_path)
    assert result.returncode == 2
    assert figures == {}
