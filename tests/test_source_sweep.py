# Source resistance sweep tests

import math

import pytest

from sibtel import source_sweep
from sibtel.source_sweep import Limit
from sibtel.waveform import MeasurementError

SWEEP = (10e3, 20e3, 50e3, 100e3)
AT_LEAST_44 = Limit(least=44.0)
WINDOW = Limit(0.595, 0.655)


def point(rsource, density=0.625, residue=0.03, psrr=55.0, sndr=47.0):
    return {"rsource": rsource, "density": density, "residue": residue, "psrr_80k_db": psrr, "sndr_db": sndr}


# Bounds

def test_crossing_lies_on_a_log_axis_of_r():
    # halfway from 46 to 42 dB between 20 and 50 kOhm, where a linear axis gives 35 kOhm
    found = source_sweep.bound("sndr_db", SWEEP, [50.0, 46.0, 42.0, 38.0], AT_LEAST_44)
    print(f"crossing at {found.resistance:.1f} Ohm")
    assert found.resistance == pytest.approx(math.sqrt(20e3 * 50e3), rel=1e-9)
    assert found.text() == "31.6 kOhm"


def test_density_crosses_the_edge_that_it_breaks():
    # 0.63 to 0.66 passes 0.655 five sixths of the way, 0.60 to 0.59 passes 0.595 half way
    rising = source_sweep.bound("density", SWEEP, [0.625, 0.63, 0.66, 0.70], WINDOW)
    falling = source_sweep.bound("density", SWEEP, [0.625, 0.60, 0.59, 0.58], WINDOW)
    assert rising.resistance == pytest.approx(20e3 * 2.5 ** (5 / 6), rel=1e-9)
    assert falling.resistance == pytest.approx(math.sqrt(20e3 * 50e3), rel=1e-9)


def test_no_crossing_in_range_is_above_the_sweep():
    found = source_sweep.bound("psrr_80k_db", SWEEP, [60.0, 56.0, 50.0, 45.0], Limit(least=45.0))
    assert math.isinf(found.resistance)
    assert found.text() == "above 100 kOhm"


def test_failing_first_point_is_below_the_sweep():
    found = source_sweep.bound("sndr_db", SWEEP, [43.9, 45.0, 46.0, 47.0], AT_LEAST_44)
    assert found.resistance == 0
    assert found.text() == "below 10 kOhm"


def test_first_failure_sets_the_bound_even_if_a_later_point_recovers():
    found = source_sweep.bound("sndr_db", SWEEP, [47.0, 43.0, 45.0, 46.0], AT_LEAST_44)
    assert found.resistance == pytest.approx(10e3 * 2 ** 0.75, rel=1e-9)


def test_smallest_bound_in_both_orders():
    low = source_sweep.Bound("sndr_db", AT_LEAST_44, 25e3, (10e3, 100e3))
    high = source_sweep.Bound("psrr_80k_db", Limit(least=45.0), math.inf, (10e3, 100e3))
    assert source_sweep.smallest([low, high]) is low
    assert source_sweep.smallest([high, low]) is low


@pytest.mark.parametrize("resistances, values", [
    (SWEEP, [50.0, math.nan, 42.0, 38.0]),
    (SWEEP, [50.0, 46.0, 42.0]),
    ((10e3, 50e3, 20e3, 100e3), [50.0, 46.0, 42.0, 38.0]),
    ((), ()),
])
def test_garbled_points_fail(resistances, values):
    with pytest.raises(MeasurementError):
        source_sweep.bound("sndr_db", resistances, values, AT_LEAST_44)


def test_bounds_of_a_table():
    table = [point(10e3, sndr=50.0), point(20e3, sndr=46.0), point(50e3, sndr=42.0), point(100e3, sndr=38.0)]
    found = source_sweep.bounds(table, {"density": WINDOW, "psrr_80k_db": Limit(least=45.0),
                                        "sndr_db": AT_LEAST_44})
    assert [item.column for item in found] == ["density", "psrr_80k_db", "sndr_db"]
    assert source_sweep.smallest(found).column == "sndr_db"


def test_point_without_a_figure_fails():
    table = [point(10e3), point(20e3)]
    del table[1]["residue"]
    with pytest.raises(MeasurementError, match="lacks residue"):
        source_sweep.bounds(table, source_sweep.read_limits())


# Limits

def test_limits_come_from_the_locked_rows():
    limits = source_sweep.read_limits()
    assert limits["density"] == Limit(0.595, 0.655)
    assert limits["psrr_80k_db"] == Limit(least=45.0)
    assert limits["sndr_db"] == Limit(least=44.0)


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "sndr"\nfigure = "model.sndr_db"\nmin = 44\n')
    with pytest.raises(MeasurementError, match="no row density_mux"):
        source_sweep.read_limits(path)


# Run files

VALUES = ("row,where,value,unit,netlist\n"
          "sndr,tt source_residue=0.3,36.5628,dB,schematic\n"
          "sndr_stretch,tt source_residue=0.3,36.5628,dB,schematic\n"
          "model_agreement,tt source_residue=0.3,0.0,,schematic\n")


def test_row_from_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert source_sweep.read_row(path, "sndr") == 36.5628
    assert source_sweep.read_row(path, "model_agreement") == 0.0


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("36.5628", "oops", 1), "not a number"),
    (VALUES.replace("36.5628", "", 1), "not a number"),
    (VALUES.replace("row,where,value", "row,place,figure"), "lacks"),
    (VALUES + "sndr,tt source_residue=0.6,30.1,dB,schematic\n", "2 lines"),
    ("row,where,value,unit,netlist\n", "0 lines"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        source_sweep.read_row(path, "sndr")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="file is missing"):
        source_sweep.read_row(tmp_path / "values.csv", "sndr")


def run_folder(tmp_path, post_text, run_text="Doing analysis at TEMP = 27.0\n"):
    run = tmp_path / "adc" / "tt_channel_0_rsource_20000"
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_text)
    (run / "post.log").write_text(post_text)
    return tmp_path / "adc"


def test_figure_from_the_post_log(tmp_path):
    folder = run_folder(tmp_path, "density = 0.625\nresidue = 0.0263\nresidue_mv = 10.5\n")
    assert source_sweep.read_figure(folder, "residue") == 0.0263


@pytest.mark.parametrize("text, message", [
    ("density = 0.625\n", "no line for residue"),
    ("residue = 0.0263\nresidue = 0.0301\n", "printed twice"),
    ("residue = n/a\n", "has no number"),
    ("residue = nan\n", "has no number"),
])
def test_garbled_figure_fails(tmp_path, text, message):
    folder = run_folder(tmp_path, text)
    with pytest.raises(MeasurementError, match=message):
        source_sweep.read_figure(folder, "residue")


def test_run_folder_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 run folders"):
        source_sweep.read_figure(tmp_path / "adc", "residue")


# Tables

def test_table_round_trip_and_markdown(tmp_path):
    table = [point(10e3, residue=0.0263, sndr=47.06), point(20e3, density=0.6328, psrr=52.5, sndr=43.0)]
    path = tmp_path / "sweep.csv"
    source_sweep.write_csv(path, table)
    assert source_sweep.read_csv(path) == table

    found = source_sweep.bounds(table, source_sweep.read_limits())
    lines = source_sweep.markdown(table, found).splitlines()
    print("\n".join(lines))
    assert lines[2] == "| 10 | 0.6250 | 0.0263 | 55.00 | 47.06 |"
    assert lines[3] == "| 20 | 0.6328 | 0.0300 | 52.50 | 43.00 |"
    assert lines[-2] == "| model SNDR | at least 44 | 16.9 kOhm |"
    assert lines[-1] == "| smallest of the three | | 16.9 kOhm |"


@pytest.mark.parametrize("text, message", [
    ("rsource,density,residue,psrr_80k_db,sndr_db\n10000,0.625,0.03,55,oops\n", "not a number"),
    ("rsource,density,residue,psrr_80k_db\n10000,0.625,0.03,55\n", "header"),
    ("rsource,density,residue,psrr_80k_db,sndr_db\n", "no point"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        source_sweep.read_csv(path)
