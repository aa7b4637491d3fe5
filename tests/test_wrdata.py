"""Reading ngspice wrdata output."""

import pytest

from measure.wrdata import SimulationOutputError, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1.5 -2\n 1e-6 1.6 -3\n")
    columns = read_wrdata(path, ["time", "v(b)"])
    assert list(columns["v(b)"]) == [-2.0, -3.0]
    assert list(columns["time"]) == [0.0, 1e-6]


def test_names_ignore_case(tmp_path):
    path = write(tmp_path, "time CX7\n0 1.8\n")
    assert read_wrdata(path, ["cx7"])["cx7"][0] == 1.8


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationOutputError):
        read_wrdata(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "time v(a)\n0 1\n")
    with pytest.raises(SimulationOutputError):
        read_wrdata(path, ["v(b)"])


def test_garbled_rows_fail(tmp_path):
    for text in ("time v(a)\n0 1\n1e-6\n", "time v(a)\n0 nan\n", "time v(a)\n0 1.2.3\n",
                 "time v(a)\n", ""):
        with pytest.raises(SimulationOutputError):
            read_wrdata(write(tmp_path, text), ["time"])
