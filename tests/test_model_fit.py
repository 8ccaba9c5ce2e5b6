import math

import numpy as np
import pytest

from regcpa import model_fit
from regcpa.model_fit import FitError

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 85)

RING = {"ring_rc_ns": 17.2, "ring_rc_tc": 1.5e-3, "ring_vtrip_v": 0.556, "ring_vtrip_dv": 0.059, "ring_vtrip_tc": -5.7e-4,
        "ring_vtrip_tc2": 1.9e-6, "ring_fall_ns": 10.5, "ring_fall_dv": 0.2, "ring_fall_dv2": -0.55, "ring_fall_tc": 1.6e-3,
        "ring_fall_dvtc": 9e-4, "noc_gap_ns": 0.57, "noc_gap_dv": -1.3, "noc_gap_tc": 1.7e-3}
CONVERTER = {"conv_mirror": 4, "conv_vref_v": 0.2931, "conv_vref_dv": -0.0116, "conv_vref_tc": -1.9e-4, "conv_k": 0.301,
             "conv_r_kohm": 106.3, "conv_r_tc": 1.8e-4, "conv_vgs_v": 0.759, "conv_vgs_dv": 0.466, "conv_vgs_dv2": -0.082,
             "conv_vgs_tc": 4.2e-4, "conv_vgs_dvtc": 7.5e-4}
OUTPUT = {"out_ref_vddpa_v": 1.2, "out_ref_temp_c": 27, "out_vth_v": 0.27, "out_soft_v": 0.11, "out_gain": 1.08,
          "out_vsat_v": 0.129, "out_knee": 2.2, "out_vth_dv": -0.1, "out_gain_dv": 1.5, "out_vsat_dv": 0.9,
          "out_vth_tc": -6e-4, "out_gain_tc": -1e-3, "out_vsat_tc": 2e-4,
          "out_eff_k": 60.0, "out_eff_bias": -0.4, "out_eff_dv": 0.1, "out_eff_tc": -1e-4}


def ring_points(params=RING):
    points = []
    for supply in SUPPLIES:
        for temp in TEMPERATURES:
            times = model_fit.ring_times(params, supply, temp)
            points.append((supply, temp, times["high"], times["period"] - times["high"], times["t1"]))
    return points


def test_ring_fit_recovers_a_known_ring():
    fitted = model_fit.fit_ring(ring_points())
    assert fitted["ring_vtrip_v"] == pytest.approx(0.556, rel=1e-3)
    assert fitted["ring_vtrip_tc"] == pytest.approx(-5.7e-4, rel=1e-2)
    assert fitted["ring_rc_ns"] == pytest.approx(17.2, rel=1e-3)
    assert fitted["noc_gap_ns"] == pytest.approx(0.57, rel=1e-6)
    for supply in SUPPLIES:
        for temp in TEMPERATURES:
            assert model_fit.ring_times(fitted, supply, temp)["t1"] == pytest.approx(
                model_fit.ring_times(RING, supply, temp)["t1"], rel=1e-5)


def test_ring_period_and_charge_time_of_a_known_ring():
    times = model_fit.ring_times(RING, 1.2, 27)
    rise = 17.2 * math.log(1.2 / (1.2 - 0.556))
    assert times["rise"] == pytest.approx(rise)
    assert times["period"] == pytest.approx(3 * (rise + 10.5))
    assert times["t1"] == pytest.approx(2 * rise + 10.5 - 0.57)


def test_ring_fit_in_either_order():
    points = ring_points()
    forward, backward = model_fit.fit_ring(points), model_fit.fit_ring(points[::-1])
    for name in model_fit.RING:
        assert backward[name] == pytest.approx(forward[name], rel=1e-4, abs=1e-9)


def test_ring_fit_rejects_garbled_points():
    points = ring_points()
    with pytest.raises(FitError):
        model_fit.fit_ring(points[:4])
    with pytest.raises(FitError):
        model_fit.fit_ring([*points[:-1], (1.32, 85, "x", 30.0, 29.0)])
    with pytest.raises(FitError):
        model_fit.fit_ring([*points[:-1], (1.32, 85, float("nan"), 30.0, 29.0)])
    # a phi1 pulse longer than clk's high time leaves no gap
    bad = [(v, t, high, low, high + 0.1) for v, t, high, low, _ in points]
    with pytest.raises(FitError):
        model_fit.fit_ring(bad)


def converter_points(params=CONVERTER):
    points = []
    for supply in SUPPLIES:
        for temp in TEMPERATURES:
            delta_v, delta_t = supply - 1.2, temp - 27
            drop = sum(params[name] * term for name, term in zip(model_fit.DROP, model_fit._drop_terms(delta_v, delta_t)))
            points.append((supply, temp, model_fit.iref_ua(params, supply, temp), model_fit.reference(params, supply, temp), drop))
    return points


def test_converter_current_of_a_known_law():
    expected = 1e3 * 4 * (0.2931 - 0.301 * (1.2 - 0.759)) / 106.3
    assert model_fit.iref_ua(CONVERTER, 1.2, 27) == pytest.approx(expected)
    assert model_fit.iref_ua(CONVERTER, 1.32, 27) < model_fit.iref_ua(CONVERTER, 1.08, 27)
    # the reference follows the replica's gate voltage, about -0.19 mV/K
    reference = 0.2931 - 0.0116 * 0.12 - 1.9e-4 * 58
    delta_t, drop = 58, 0.759 + 0.466 * 0.12 - 0.082 * 0.12**2 + 4.2e-4 * 58 + 7.5e-4 * 0.12 * 58
    expected = 1e3 * 4 * (reference - 0.301 * (1.32 - drop)) / (106.3 * (1 + 1.8e-4 * delta_t))
    assert model_fit.iref_ua(CONVERTER, 1.32, 85) == pytest.approx(expected)


def test_converter_fit_recovers_a_known_law_in_either_order():
    points = converter_points()
    for order in (points, points[::-1]):
        fitted = model_fit.fit_converter(order)
        assert fitted["conv_vref_v"] == pytest.approx(0.2931, rel=1e-6)
        assert fitted["conv_vref_dv"] == pytest.approx(-0.0116, rel=1e-6)
        assert fitted["conv_vref_tc"] == pytest.approx(-1.9e-4, rel=1e-6)
        assert fitted["conv_k"] == pytest.approx(0.301, rel=1e-4)
        assert fitted["conv_r_kohm"] == pytest.approx(106.3, rel=1e-4)
        assert fitted["conv_r_tc"] == pytest.approx(1.8e-4, rel=1e-3)
        assert fitted["conv_vgs_tc"] == pytest.approx(4.2e-4, rel=1e-4)


def test_converter_fit_rejects_garbled_points():
    points = converter_points()
    with pytest.raises(FitError):
        model_fit.fit_converter(points[:3])
    with pytest.raises(FitError):
        model_fit.fit_converter([*points[:-1], (1.32, 85, -5.0, 0.2, 0.55)])
    with pytest.raises(FitError):
        model_fit.fit_converter([*points[:-1], (1.32, 85, 5.0, 0.2)])
    # a reference off its linear law by 5 mV at one point
    supply, temp, current, reference, drop = points[4]
    with pytest.raises(FitError):
        model_fit.fit_converter([*points[:4], (supply, temp, current, reference + 0.005, drop), *points[5:]])


INTEGRATOR = {"int_ref_vddpa_v": 1.08, "int_ref_temp_c": -20, "int_ch_pf": 10.8, "int_extra_ns": 2.1, "int_cin_ff": 50.0,
              "int_hold_mv": 0.15, "int_vc_v": 0.47, "int_vc_dv": 1.0, "int_vc_tc": 5e-4, "int_vc_width_v": 0.025}


def test_held_bias_of_a_known_charge():
    # far from the headroom limit, with no charge sharing: sixteen pulses of 6 uA for 31 ns plus 2.1 ns onto 10.8 pF
    params = INTEGRATOR | {"int_cin_ff": 0.0, "int_vc_v": 5.0}
    assert model_fit.held_bias(params, 6.0, 31.0, 1.08, -20) == pytest.approx(16 * 6e-6 * 33.1e-9 / 10.8e-12 - 0.15e-3)
    # the limit moves with the supply, so a held bias near it at 1.08 V is clear of it at 1.32 V
    near, free = INTEGRATOR | {"int_vc_v": 0.3}, INTEGRATOR | {"int_vc_v": 5.0}
    assert model_fit.held_bias(near, 6.0, 31.0, 1.08, -20) < model_fit.held_bias(free, 6.0, 31.0, 1.08, -20) - 0.005
    assert model_fit.held_bias(near, 6.0, 31.0, 1.32, -20) == pytest.approx(model_fit.held_bias(free, 6.0, 31.0, 1.32, -20), abs=1e-4)


def integrator_runs(params=INTEGRATOR, iref=7.1):
    runs = []
    for t1 in (39.7, 48.7):
        samples = [0.0]
        for _ in range(16):
            samples.append(samples[-1] + model_fit.pulse_step(params, iref, t1, samples[-1], 1.08, -20))
        runs.append((t1, samples, samples[-1] - params["int_hold_mv"] * 1e-3))
    return runs


def test_integrator_fit_recovers_a_known_hold_in_either_order():
    runs = integrator_runs()
    limit = {"int_vc_v": 0.45, "int_vc_dv": 1.0, "int_vc_tc": 5e-4}
    for order in (runs, runs[::-1]):
        fitted = model_fit.fit_integrator(order, 7.1, 1.08, -20, limit)
        assert fitted["int_ch_pf"] == pytest.approx(10.8, rel=1e-3)
        assert fitted["int_extra_ns"] == pytest.approx(2.1, rel=1e-2)
        assert fitted["int_cin_ff"] == pytest.approx(50.0, rel=1e-2)
        assert fitted["int_vc_v"] == pytest.approx(0.47, abs=1e-3)
        assert fitted["int_hold_mv"] == pytest.approx(0.15, rel=1e-6)
        assert model_fit.held_bias(fitted, 7.1, 44.0, 1.08, -20) == pytest.approx(
            model_fit.held_bias(INTEGRATOR, 7.1, 44.0, 1.08, -20), abs=1e-5)


def test_integrator_fit_keeps_a_distant_limit():
    runs = integrator_runs(INTEGRATOR | {"int_vc_v": 5.0})
    fitted = model_fit.fit_integrator(runs, 7.1, 1.08, -20, {"int_vc_v": 0.9, "int_vc_dv": 1.0, "int_vc_tc": 5e-4})
    assert fitted["int_vc_v"] == 0.9
    assert fitted["int_ch_pf"] == pytest.approx(10.8, rel=1e-3)


def test_integrator_fit_rejects_garbled_runs():
    runs = integrator_runs()
    slopes = {"int_vc_v": 0.45, "int_vc_dv": 1.0, "int_vc_tc": 5e-4}
    with pytest.raises(FitError):
        model_fit.fit_integrator(runs[:1], 7.1, 1.08, -20, slopes)
    with pytest.raises(FitError):
        model_fit.fit_integrator([runs[0], (39.8, runs[1][1], runs[1][2])], 7.1, 1.08, -20, slopes)
    with pytest.raises(FitError):
        model_fit.fit_integrator([runs[0], (48.7, runs[1][1][:-1], runs[1][2])], 7.1, 1.08, -20, slopes)
    with pytest.raises(FitError):
        model_fit.fit_integrator(runs, float("nan"), 1.08, -20, slopes)


def test_cliff_of_a_known_curve():
    vheld = np.linspace(0.2, 1.0, 81)
    current = 6.0 / (1 + np.exp((vheld - 0.6) / 0.02))
    assert model_fit.cliff(vheld, current) == pytest.approx(0.6, abs=2e-3)
    assert model_fit.cliff(vheld, np.full_like(vheld, 6.0)) is None
    with pytest.raises(FitError):
        model_fit.cliff(vheld[::-1], current)
    with pytest.raises(FitError):
        model_fit.cliff(vheld, -current)


def test_cliff_slopes_of_known_points_in_either_order():
    points = [(v, t, 0.66 + 1.0 * (v - 1.2) + 6e-4 * (t - 27)) for v in SUPPLIES for t in TEMPERATURES]
    for order in (points, points[::-1]):
        limit = model_fit.fit_cliff(order, 1.08, -20)
        assert limit["int_vc_v"] == pytest.approx(0.66 - 0.12 - 6e-4 * 47)
        assert limit["int_vc_dv"] == pytest.approx(1.0)
        assert limit["int_vc_tc"] == pytest.approx(6e-4)
    with pytest.raises(FitError):
        model_fit.fit_cliff(points[:3], 1.08, -20)


def output_points(params=OUTPUT):
    points = [(bias, 1.2, 27) for bias in (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)]
    points += [(bias, supply, 27) for supply in (1.08, 1.32) for bias in (0.2, 0.3, 0.4, 0.5)]
    points += [(bias, 1.2, temp) for temp in (-20, 85) for bias in (0.2, 0.3, 0.4, 0.5)]
    return [(bias, supply, temp, *model_fit.output(params, bias, supply, temp)) for bias, supply, temp in points]


def test_output_power_of_a_known_amplitude():
    # far above the threshold and far below the limit the amplitude is gain times overdrive
    params = OUTPUT | {"out_vsat_v": 100.0, "out_soft_v": 0.01}
    pout, _ = model_fit.output(params, 0.37, 1.2, 27)
    assert pout == pytest.approx(10 * math.log10((1.08 * 0.1) ** 2 / 100 / 1e-3), abs=1e-3)


def test_output_fit_recovers_a_known_stage_in_either_order():
    points = output_points()
    for order in (points, points[::-1]):
        fitted = model_fit.fit_output(order, 1.2, 27)
        for bias, supply, temp, pout, efficiency in points:
            again = model_fit.output(fitted, bias, supply, temp)
            assert again[0] == pytest.approx(pout, abs=0.01)
            assert again[1] == pytest.approx(efficiency, rel=1e-3)
        assert fitted["out_eff_bias"] == pytest.approx(-0.4, rel=1e-3)


def test_output_fit_rejects_garbled_points():
    points = output_points()
    with pytest.raises(FitError):
        model_fit.fit_output(points[8:], 1.2, 27)
    with pytest.raises(FitError):
        model_fit.fit_output(points[:8], 1.2, 27)
    with pytest.raises(FitError):
        model_fit.fit_output([*points[:-1], (0.5, 1.2, 85, float("inf"), 40.0)], 1.2, 27)


def test_params_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, RING | CONVERTER, "generated by a test")
    assert path.read_text().startswith("# generated by a test\n")
    again = model_fit.read_params(path)
    for name, value in (RING | CONVERTER).items():
        assert again[name] == pytest.approx(value, rel=1e-8)


@pytest.mark.parametrize("line", ["ring_rc_ns", "ring_rc_ns 17.2 ns", "ring_rc_ns seventeen", "ring_rc_ns nan", "17.2 ring_rc_ns"])
def test_params_file_rejects_a_garbled_line(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(f"# test\nring_fall_ns 10.5\n{line}\n")
    with pytest.raises(FitError):
        model_fit.read_params(path)


def test_params_file_rejects_a_repeat_and_a_missing_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("ring_fall_ns 10.5\nring_fall_ns 10.6\n")
    with pytest.raises(FitError):
        model_fit.read_params(path)
    with pytest.raises(FitError):
        model_fit.read_params(tmp_path / "absent.txt")


HIGH = {"out_hi_" + name[len("out_"):]: value for name, value in OUTPUT.items()} | {
    "out_hi_gain": 4.1, "out_hi_vsat_v": 0.41, "out_hi_vth_v": 0.25, "out_hi_eff_k": 45.0}


def test_output_names_of_each_range():
    assert model_fit.output_names("lo") == model_fit.OUTPUT
    high = model_fit.output_names("hi")
    assert len(high) == len(model_fit.OUTPUT) and high[2] == "out_hi_vth_v" and high[-1] == "out_hi_eff_tc"
    with pytest.raises(FitError):
        model_fit.output_names("mid")


def test_output_of_the_high_range_reads_its_own_stage():
    params = OUTPUT | HIGH
    low, high = model_fit.output(params, 0.35, 1.2, 27), model_fit.output(params, 0.35, 1.2, 27, "hi")
    assert low == model_fit.output(OUTPUT, 0.35, 1.2, 27)
    assert high == model_fit.output({"out_" + name[len("out_hi_"):]: value for name, value in HIGH.items()}, 0.35, 1.2, 27)
    assert high[0] > low[0] + 8
    with pytest.raises(KeyError):
        model_fit.output(OUTPUT, 0.35, 1.2, 27, "hi")


def test_output_fit_of_the_high_range_writes_its_own_names_in_either_order():
    stage = {"out_" + name[len("out_hi_"):]: value for name, value in HIGH.items()}
    points = output_points(stage)
    for order in (points, points[::-1]):
        fitted = model_fit.fit_output(order, 1.2, 27, "hi")
        assert set(fitted) == set(model_fit.output_names("hi"))
        for bias, supply, temp, pout, efficiency in points:
            again = model_fit.output(fitted, bias, supply, temp, "hi")
            assert again[0] == pytest.approx(pout, abs=0.01)
            assert again[1] == pytest.approx(efficiency, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.fit_output(points, 1.2, 27, "mid")
