import pytest

from regcpa.rst import simple_table


def test_columns_take_the_widest_cell():
    lines = simple_table(["a", "bbb"], [["long", 1], ["x", 22]])
    assert lines == ["====  ===", "a     bbb", "====  ===", "long  1", "x     22", "====  ==="]


def test_short_row_fails():
    with pytest.raises(ValueError):
        simple_table(["a", "b"], [["only"]])
