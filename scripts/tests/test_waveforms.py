import pathlib

import numpy as np
import pytest

from waveforms import read_wrdata

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"

HEADER = " time  v(xtop.fb)  i(vdd)\n"
ROW_0 = " 0.0e+00  0.0e+00  -1.0e-03\n"
ROW_1 = " 1.0e-10  9.0e-01  -1.5e-03\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name():
    data = read_wrdata(CASES / "wrdata_small.txt")

    assert list(data) == ["time", "v(xtop.fb)", "i(vdd)"]
    np.testing.assert_array_equal(data["time"], [0, 1e-10, 2e-10, 2e-10, 3e-10])
    np.testing.assert_array_equal(data["v(xtop.fb)"], [0, 0.9, 1.8, 1.8, 1.8])
    assert data["i(vdd)"][2] == -2e-3


def test_ignores_blank_lines(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + ROW_0 + "\n" + ROW_1 + "\n\n"))

    np.testing.assert_array_equal(data["i(vdd)"], [-1e-3, -1.5e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("\n  \n", id="blank"),
    pytest.param(ROW_0 + ROW_1, id="no header"),
    pytest.param(" time\n 0.0\n 1.0\n", id="short header"),
    pytest.param(" v(a)  v(b)\n 0.0  1.0\n 1.0  1.0\n", id="no time column"),
    pytest.param(" time  v(a)  v(a)\n 0 1 1\n 1 1 1\n", id="repeated name"),
    pytest.param(HEADER, id="header only"),
    pytest.param(HEADER + ROW_0, id="one point"),
    pytest.param(HEADER + ROW_0 + " 1.0e-10  9.0e-01\n", id="short line"),
    pytest.param(HEADER + ROW_0 + " 1.0e-10  9.0e-01  0 0\n", id="long line"),
    pytest.param(HEADER + ROW_0 + " 1.0e-10  high  -1.5e-03\n", id="text"),
    pytest.param(HEADER + ROW_0 + " 1.0e-10  nan  -1.5e-03\n", id="nan"),
    pytest.param(HEADER + ROW_0 + " 1.0e-10  inf  -1.5e-03\n", id="inf"),
    pytest.param(HEADER + ROW_1 + ROW_0, id="time decreases"),
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))
