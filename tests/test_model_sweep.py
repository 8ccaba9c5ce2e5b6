import pytest

from regcpa.model_sweep import read_points, spread
from regcpa.wrdata import MeasureError

TEXT = """VCD info: nothing
point 1.0800 -20.00 0.380000 -12.5000 35.100 70.100
point 1.2000 27.00 0.307000 -11.9000 37.000 63.700
point 1.3200 85.00 0.250000 -11.2000 38.200 60.000
"""


def test_spread_of_known_points_in_either_order():
    points = read_points(TEXT, 3)
    for order in (points, points[::-1]):
        width, highest, lowest = spread(order)
        assert width == pytest.approx(1.3)
        assert highest["vddpa"] == pytest.approx(1.32)
        assert lowest["temp"] == pytest.approx(-20)


def test_sweep_lines_are_counted_and_checked():
    with pytest.raises(MeasureError):
        read_points(TEXT, 4)
    with pytest.raises(MeasureError):
        read_points(TEXT + "point 1.2 27 0.3 nan 37 63\n", 4)
    with pytest.raises(MeasureError):
        read_points(TEXT + "point 1.2 27 0.3 -12\n", 4)
    with pytest.raises(MeasureError):
        spread([])
