import numpy as np
import pytest

import blocks


def test_printed_values(tmp_path):
    path = tmp_path / "res_0.txt"
    path.write_text("i(vrd) = -2.008e-07\ni(vrs) = -2.555e-06\ni(vru) = -4.343e-05\n")
    assert blocks._printed(path, 3) == [-2.008e-07, -2.555e-06, -4.343e-05]


@pytest.mark.parametrize("text, count", [
    ("i(vrd) = -2.008e-07\n", 3),
    ("i(vrd) = -2.008e-07\ni(vrs) = nonsense\ni(vru) = 1\n", 3),
])
def test_printed_values_refuse_a_garbled_file(tmp_path, text, count):
    path = tmp_path / "res_0.txt"
    path.write_text(text)
    with pytest.raises((blocks.BlockError, ValueError)):
        blocks._printed(path, count)


def test_printed_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks._printed(tmp_path / "absent.txt", 1)


def test_table(tmp_path):
    path = tmp_path / "nmos.dat"
    path.write_text(" 3.0e-01 1.3e-09\n 3.05e-01 1.5e-09\n")
    assert np.allclose(blocks._table(path, 2), [[0.3, 1.3e-9], [0.305, 1.5e-9]])
    with pytest.raises(blocks.BlockError):
        blocks._table(path, 3)
    path.write_text(" 3.0e-01 garbage\n")
    with pytest.raises(blocks.BlockError):
        blocks._table(path, 2)
    with pytest.raises(blocks.BlockError):
        blocks._table(tmp_path / "absent.dat", 2)
