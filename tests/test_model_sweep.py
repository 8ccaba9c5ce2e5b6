import re

import pytest

from regcpa import model_fit
from regcpa.model_sweep import held_bias, merge_params, read_points, spread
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


def both_ranges(cases):
    params = model_fit.read_params(cases / "model_params_ranges.txt")
    low = {name: value for name, value in params.items() if not name.startswith("out_hi_")}
    high = {name: value for name, value in params.items() if not re.match(r"out_(?!hi_)", name)}
    return low, high


def test_merged_parameters_keep_the_low_range_run_and_the_high_range_stage(cases):
    low, high = both_ranges(cases)
    high = high | {"int_ch_pf": high["int_ch_pf"] * 2}
    merged = merge_params(low, high)
    assert set(merged) == set(low) | set(model_fit.output_names("hi"))
    assert merged["int_ch_pf"] == low["int_ch_pf"]
    assert merged["out_gain"] == low["out_gain"] and merged["out_hi_gain"] == high["out_hi_gain"] == 10 * low["out_gain"]


def test_merged_parameters_need_both_stages_and_the_shared_blocks(cases):
    low, high = both_ranges(cases)
    with pytest.raises(MeasureError):
        merge_params(high, low)
    with pytest.raises(MeasureError):
        merge_params({name: value for name, value in low.items() if name != "out_knee"}, high)
    with pytest.raises(MeasureError):
        merge_params(low, {name: value for name, value in high.items() if name != "out_hi_eff_tc"})
    with pytest.raises(MeasureError):
        merge_params(low, {name: value for name, value in high.items() if name != "ring_rc_ns"})


def test_held_bias_of_the_kept_laws(cases):
    params = model_fit.read_params(cases / "model_params.txt")
    assert held_bias(params, 1.2, 27) == pytest.approx(model_fit.law(params, 1.2, 27)["vhold_v"], rel=1e-12)
    # the tt fit holds about 303 mV at 1.2 V and 27 C
    assert held_bias(params, 1.2, 27) == pytest.approx(0.3032, abs=1e-3)
