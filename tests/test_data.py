import numpy as np
import pytest

from meas.data import read_columns, read_table, sample, worst_signed


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("code vdac\n0 0.95\n1 1.05\n")
    table = read_table(path, ["code", "vdac"])
    assert table["vdac"].tolist() == [0.95, 1.05]


@pytest.mark.parametrize("text", ["", "code vdac\n", "code level\n0 1\n", "code vdac\n0 abc\n", "code vdac\n0 nan\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, ["code", "vdac"])


def test_read_table_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt", ["code"])


def test_read_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-6 3 1e-6 4\n")
    data = read_columns(path, ["a", "b"])
    assert data["b"].tolist() == [2, 4]
    with pytest.raises(ValueError):
        read_columns(path, ["a"])


def test_sample_inside_only():
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, time * 2, 1.5)[0] == pytest.approx(3.0)
    with pytest.raises(ValueError):
        sample(time, time, 2.5)


def test_worst_signed_both_orders():
    assert worst_signed([0.5, -2.0, 1.0]) == -2.0
    assert worst_signed([-2.0, 0.5, 3.0]) == 3.0
    with pytest.raises(ValueError):
        worst_signed([])
    with pytest.raises(ValueError):
        worst_signed([1.0, np.nan])
