import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.measure import MeasureError  # noqa: E402
from mertx.spiceio import read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

HEADER = " time            v(a)            v(b)           \n"


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def row(*values):
    return " " + "  ".join(f"{value:.8e}" for value in values) + " \n"


# ngspice output

def test_reads_ngspice_file():
    data = read_wrdata(CASES / "wrdata_rc.dat")
    assert list(data) == ["time", "v(a)", "v(b)", "i(V1)"]
    assert data["time"].size == 6
    assert data["time"][2] == pytest.approx(6.0e-13, rel=1e-12, abs=0)
    assert data["time"][-1] == pytest.approx(4.8e-12, rel=1e-12, abs=0)
    assert data["v(a)"][3] == pytest.approx(1.2e-2, rel=1e-12, abs=0)
    assert data["v(b)"][1] == pytest.approx(8.99730081e-07, rel=1e-12, abs=0)
    assert data["i(V1)"][-1] == pytest.approx(-4.78841017e-05, rel=1e-12, abs=0)


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    first = np.sin(time * 1e10)
    second = -0.5 * first
    path = write(tmp_path, HEADER + "".join(row(*values) for values in zip(time, first, second)))
    data = read_wrdata(path)
    assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
    assert np.allclose(data["v(a)"], first, rtol=1e-8, atol=1e-15)
    assert np.allclose(data["v(b)"], second, rtol=1e-8, atol=1e-15)


# missing or garbled files

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, text))


def test_header_without_names(tmp_path):
    text = row(0.0, 1.0, 2.0) + row(1e-12, 1.0, 2.0) + row(2e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(write(tmp_path, text))


def test_header_with_time_only(tmp_path):
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(write(tmp_path, " time \n 0.0\n 1e-12\n"))


def test_first_column_not_time(tmp_path):
    text = " v(a) v(b) \n" + row(0.0, 1.0) + row(1.0, 2.0)
    with pytest.raises(MeasureError, match="not time"):
        read_wrdata(write(tmp_path, text))


def test_repeated_names(tmp_path):
    text = " time v(a) time v(b) \n" + row(0.0, 1.0, 0.0, 2.0) + row(1e-12, 1.0, 1e-12, 2.0)
    with pytest.raises(MeasureError, match="repeated"):
        read_wrdata(write(tmp_path, text))


def test_header_only(tmp_path):
    with pytest.raises(MeasureError, match="data rows"):
        read_wrdata(write(tmp_path, HEADER))


def test_short_line(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + row(1e-12, 1.0) + row(2e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match=r"run.dat:3: 2 columns"):
        read_wrdata(write(tmp_path, text))


def test_long_line(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + row(1e-12, 1.0, 2.0) + row(2e-12, 1.0, 2.0, 3.0)
    with pytest.raises(MeasureError, match=r"run.dat:4: 4 columns"):
        read_wrdata(write(tmp_path, text))


def test_non_number(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + " 1.0e-12  1.0x  2.0 \n" + row(2e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match=r"run.dat:3: '1.0x' is not a number"):
        read_wrdata(write(tmp_path, text))


def test_second_header(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + row(1e-12, 1.0, 2.0) + HEADER + row(2e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_not_finite(tmp_path, value):
    text = HEADER + row(0.0, 1.0, 2.0) + f" 1.0e-12  1.0  {value} \n" + row(2e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match=r"v\(b\) is"):
        read_wrdata(write(tmp_path, text))


def test_time_going_back(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + row(1e-12, 1.0, 2.0) + row(0.5e-12, 1.0, 2.0)
    with pytest.raises(MeasureError, match="time goes back"):
        read_wrdata(write(tmp_path, text))


def test_rows_at_one_time_keep_the_last(tmp_path):
    text = HEADER + row(0.0, 1.0, 2.0) + row(1e-12, 1.5, 2.5) + row(1e-12, 1.6, 2.5) + row(2e-12, 1.0, 3.0)
    data = read_wrdata(write(tmp_path, text))
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["v(a)"]) == [1.0, 1.6, 1.0]


def test_binary_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(MeasureError):
        read_wrdata(path)
