# Waveform reader tests

import numpy as np
import pytest

from sibtel.waveform import MeasurementError, check_record, crossings, read_table

GOOD = """ time            vo              phi2            phi2d
 0.00000000e+00  7.00000000e-01  0.00000000e+00  0.00000000e+00
 1.00000000e-09  7.10000000e-01  1.80000000e+00  0.00000000e+00
 2.00000000e-09  7.20000000e-01  1.80000000e+00  1.80000000e+00
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    print("reading a good transient table")
    table = read_table(write(tmp_path, GOOD), ["time", "vo"])
    assert list(table) == ["time", "vo"]
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["vo"], [0.70, 0.71, 0.72])


def test_reads_expression_names(tmp_path):
    print("reading columns headed v(vo) and v(phi2)")
    text = GOOD.replace(" vo  ", " v(vo)").replace(" phi2  ", " v(phi2)")
    table = read_table(write(tmp_path, text), ["time", "vo", "phi2"])
    assert np.allclose(table["vo"], [0.70, 0.71, 0.72])
    assert np.allclose(table["phi2"], [0, 1.8, 1.8])


def test_reads_one_row_operating_point(tmp_path):
    print("reading an operating-point table of one row")
    table = read_table(write(tmp_path, " vo vcm\n 7.05e-01 7.00e-01\n"), ["vo", "vcm"], min_rows=1)
    assert table["vo"][0] == pytest.approx(0.705)
    assert table["vcm"][0] == pytest.approx(0.7)


def test_missing_file(tmp_path):
    print("refusing a missing file")
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "absent.txt", ["time"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (GOOD.split("\n", 1)[1], "header"),
    (GOOD.replace("phi2d", "phi3"), "missing column phi2d"),
    (GOOD.replace(" time ", " time vo "), "more than once"),
    (GOOD.replace(" 7.10000000e-01 ", " "), "fields"),
    (GOOD + " 3.0e-09 0.73 1.8\n", "fields"),
    (GOOD.replace("7.10000000e-01", "7.1O000000e-01"), "non-numeric"),
    (GOOD.replace("7.10000000e-01", "nan"), "NaN"),
    (GOOD.replace("7.10000000e-01", "inf"), "NaN or infinite"),
    (GOOD.replace("2.00000000e-09", "1.00000000e-09"), "not strictly increasing"),
    (GOOD.replace("2.00000000e-09", "0.50000000e-09"), "not strictly increasing"),
    ("".join(GOOD.splitlines(True)[:2]), "at least 2"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    print(f"refusing a garbled table ({message})")
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text), ["time", "vo", "phi2", "phi2d"])


def test_frequency_must_increase(tmp_path):
    print("refusing a frequency column that goes back")
    text = " frequency h_vdd h_in\n 1e3 1e-3 0.5\n 1e4 1e-3 0.5\n 5e3 1e-3 0.5\n"
    with pytest.raises(MeasurementError, match="frequency"):
        read_table(write(tmp_path, text), ["frequency", "h_in"])


def test_measurement_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


def test_crossings_interpolate_both_directions():
    print("timing crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(crossings(time, signal, 0.5), [0.5])
    assert np.allclose(crossings(time, signal, 1.5, rising=False), [2.5])
    assert len(crossings(time, signal, 2.5)) == 0


def test_check_record_refuses_garbled_arrays():
    print("refusing mismatched, short and non-finite records")
    with pytest.raises(MeasurementError, match="length"):
        check_record([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError, match="two samples"):
        check_record([0], [0])
    with pytest.raises(MeasurementError, match="NaN"):
        check_record([0, 1, 2], [0, np.nan, 1])
    with pytest.raises(MeasurementError, match="increasing"):
        check_record([0, 2, 1], [0, 1, 2])


def test_nan_is_read_only_where_allowed(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text("level_dbfs sndr_db\n-60 nan\n-6 47.1\n")
    table = read_table(path, ["level_dbfs", "sndr_db"], nan_allowed=("sndr_db",))
    assert np.isnan(table["sndr_db"][0]) and table["sndr_db"][1] == 47.1
    with pytest.raises(MeasurementError, match="NaN"):
        read_table(path, ["level_dbfs", "sndr_db"])
    path.write_text("level_dbfs sndr_db\n-60 inf\n-6 47.1\n")
    with pytest.raises(MeasurementError, match="infinite"):
        read_table(path, ["level_dbfs", "sndr_db"], nan_allowed=("sndr_db",))
