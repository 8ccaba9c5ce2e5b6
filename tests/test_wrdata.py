import numpy as np
import pytest

from regcpa.wrdata import MeasureError, read


def test_reads_pairs_of_columns(cases):
    waves = read(cases / "two_vectors.dat", ["a", "b"])
    assert list(waves["a"][1]) == [0.0, 0.5, 1.0]
    assert list(waves["b"][1]) == [1.2, 1.1, 1.0]
    assert np.allclose(waves["b"][0], [0, 1e-9, 3e-9])


def test_names_follow_the_file_order(cases):
    waves = read(cases / "two_vectors.dat", ["b", "a"])
    assert waves["b"][1][1] == 0.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read(tmp_path / "absent.dat", ["a"])


def test_garbled_value_fails(cases):
    with pytest.raises(MeasureError, match="not a number"):
        read(cases / "garbled.dat", ["a", "b"])


def test_short_row_fails(cases):
    with pytest.raises(MeasureError, match="columns"):
        read(cases / "short_row.dat", ["a", "b"])


def test_wrong_vector_count_fails(cases):
    with pytest.raises(MeasureError, match="columns"):
        read(cases / "two_vectors.dat", ["a", "b", "c"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="fewer than two"):
        read(tmp_path / "empty.dat", ["a"])
