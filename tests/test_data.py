# Data file reader tests
import numpy as np
import pytest

from measure.data import DataError, column, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_reads_real_and_complex_columns(tmp_path):
    path = write(
        tmp_path / "ac.txt",
        " frequency zt zt v(a)\n 1e6 2.0 -1.0 0.5\n 2e6 3.0 4.0 0.25\n",
    )
    table = read_table(path)
    assert np.allclose(table["frequency"], [1e6, 2e6])
    assert np.allclose(table["zt"], [2 - 1j, 3 + 4j])
    assert np.allclose(table["v(a)"], [0.5, 0.25])


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such data file"):
        read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "bad.txt", " time v(a)\n 0 1\n 1e-9 abc\n 2e-9 1\n")
    with pytest.raises(DataError, match="unparsed"):
        read_table(path)


def test_short_line_fails(tmp_path):
    path = write(tmp_path / "short.txt", " time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(DataError, match="fields"):
        read_table(path)


def test_nan_fails(tmp_path):
    path = write(tmp_path / "nan.txt", " time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(DataError, match="not finite"):
        read_table(path)


def test_headerless_file_fails(tmp_path):
    path = write(tmp_path / "plain.txt", " 0 1\n 1e-9 2\n")
    with pytest.raises(DataError, match="header"):
        read_table(path)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "ok.txt", " time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(DataError, match="no vector"):
        column(read_table(path), "v(b)", path)
