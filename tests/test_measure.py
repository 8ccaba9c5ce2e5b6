import math

import numpy as np
import pytest

from regcpa import measure
from regcpa.wrdata import MeasureError

F0 = 403.5e6


def uneven_time(stop, step=20e-12, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * stop / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + step]


def test_harmonics_of_known_sine():
    time = uneven_time(100e-9)
    wave = 0.3 + 0.08 * np.sin(2 * np.pi * F0 * time) + 0.004 * np.cos(4 * np.pi * F0 * time) + 0.0008 * np.sin(6 * np.pi * F0 * time + 1)
    first, second, third = measure.harmonics(time, wave, F0, 50e-9, 16)
    assert first == pytest.approx(0.08, rel=2e-3)
    assert second == pytest.approx(0.004, rel=2e-2)
    assert third == pytest.approx(0.0008, rel=5e-2)


def test_harmonics_need_whole_periods_inside_the_wave():
    time = uneven_time(40e-9)
    wave = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonics(time, wave, F0, 0, 15.5)
    with pytest.raises(MeasureError, match="outside"):
        measure.harmonics(time, wave, F0, 10e-9, 16)


def test_power_of_known_amplitude():
    assert measure.power_dbm(0.5) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert measure.power_dbm(0.0794) == pytest.approx(-12.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.power_dbm(0.0)


def test_dbc_sign_and_ratio():
    assert measure.dbc(0.01, 0.1) == pytest.approx(-20.0)
    assert measure.dbc(0.1, 0.01) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        measure.dbc(0.01, 0.0)


def test_mean_power_takes_the_source_convention():
    time = np.linspace(0, 50e-9, 5001)
    volts = np.full_like(time, 1.2)
    amps = -(100e-6 + 50e-6 * np.sin(2 * np.pi * F0 * time))
    power = measure.mean_power(time, volts, amps, 0, 16 / F0)
    assert power == pytest.approx(120e-6, rel=1e-3)
    assert measure.mean_power(time, volts, -amps, 0, 16 / F0) == pytest.approx(-120e-6, rel=1e-3)


def test_mean_current_takes_the_source_convention():
    time = np.linspace(0, 200e-6, 2001)
    amps = np.where(time < 100e-6, -5e-6, -0.2e-6)
    assert measure.mean_current(time, amps, 100e-6, 200e-6) == pytest.approx(0.2e-6, rel=1e-3)
    assert measure.mean_current(time, -amps, 100e-6, 200e-6) == pytest.approx(-0.2e-6, rel=1e-3)
    assert measure.mean_current(time, amps, 50e-6, 150e-6) == pytest.approx(2.6e-6, rel=1e-2)


def test_mean_current_needs_its_window():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError):
        measure.mean_current(time, np.zeros_like(time), 50e-6, 150e-6)


def test_drain_efficiency():
    assert measure.drain_efficiency_pct(63e-6, 180e-6) == pytest.approx(35.0)
    assert measure.drain_efficiency_pct(180e-6, 63e-6) == pytest.approx(285.71, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.drain_efficiency_pct(63e-6, -1e-6)


def pulse_train(count, period=40e-9, high=1.2):
    time = np.arange(0, (count + 2) * period, period / 100)
    phase = (time / period) % 1
    wave = np.where((phase > 0.2) & (phase < 0.6) & (time < count * period), high, 0.0)
    return time, wave


def test_count_pulses_counts_whole_pulses():
    time, wave = pulse_train(16)
    assert measure.count_pulses(time, wave, high=0.84, low=0.36) == 16
    time, wave = pulse_train(15)
    assert measure.count_pulses(time, wave, high=0.84, low=0.36) == 15


def test_count_pulses_ignores_ringing_and_runts():
    time, wave = pulse_train(4)
    ringing = wave.copy()
    ringing[(time > 10e-9) & (time < 10.2e-9)] = 0.5
    assert measure.count_pulses(time, ringing, high=0.84, low=0.36) == 4
    runt = wave.copy()
    runt[(time > 200e-9) & (time < 210e-9)] = 0.7
    assert measure.count_pulses(time, runt, high=0.84, low=0.36) == 4


def test_count_pulses_rejects_crossed_thresholds():
    time, wave = pulse_train(2)
    with pytest.raises(MeasureError):
        measure.count_pulses(time, wave, high=0.3, low=0.8)


def test_low_during_finds_a_late_rise():
    time = np.linspace(0, 4e-6, 4001)
    late = np.where(time > 3.45e-6, 1.2, 0.0)
    assert measure.low_during(time, late, 0.6, 3.4e-6, 3.54e-6) == pytest.approx(3.4e-6)
    early = np.where(time > 3.0e-6, 1.2, 0.0)
    assert measure.low_during(time, early, 0.6, 3.4e-6, 3.54e-6) is None
    drop = np.where((time > 3.0e-6) & (time < 3.52e-6), 1.2, 0.0)
    assert measure.low_during(time, drop, 0.6, 3.4e-6, 3.54e-6) == pytest.approx(3.52e-6, abs=2e-9)


def test_peak_difference_and_worst_in_both_orders():
    time = np.linspace(0, 10e-9, 1001)
    a = 1.0 + 0.8 * np.sin(2 * np.pi * F0 * time)
    b = np.full_like(time, 1.2)
    assert measure.peak_difference(time, a, time, b, 0, 10e-9) == pytest.approx(1.0, abs=1e-3)
    assert measure.peak_difference(time, b, time, a, 0, 10e-9) == pytest.approx(1.0, abs=1e-3)
    assert measure.worst({"upper": 1.4, "lower": 0.9}) == ("upper", 1.4)
    assert measure.worst({"lower": 0.9, "upper": 1.4}) == ("upper", 1.4)
    with pytest.raises(MeasureError):
        measure.worst({})


def test_droop_is_a_magnitude_over_the_span():
    time = np.linspace(0, 30e-6, 3001)
    falling = 0.4 - 20.0 * time
    rising = 0.4 + 20.0 * time
    assert measure.droop_mv(time, falling, 5e-6, 25e-6) == pytest.approx(2.0, rel=1e-6)
    assert measure.droop_mv(time, rising, 5e-6, 25e-6) == pytest.approx(2.0, rel=1e-6)
    assert measure.droop_mv(time, falling, 5e-6, 25e-6, span=50e-6) == pytest.approx(1.0, rel=1e-6)


def test_model_error_is_a_magnitude_in_both_orders():
    assert measure.pout_error_db(-15.0, -12.0) == pytest.approx(3.0)
    assert measure.pout_error_db(-12.0, -15.0) == pytest.approx(3.0)
    assert measure.pout_error_db(-12.2, -12.0) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.pout_error_db(float("nan"), -12.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    rising = 0.6 * (1 - np.exp(-np.maximum(time - 0.1e-6, 0) / 0.2e-6))
    assert measure.settle_time(time, rising, 0.1e-6, 0.01) == pytest.approx(0.2e-6 * np.log(100), rel=1e-2)
    falling = 0.6 + 0.6 * np.exp(-np.maximum(time - 0.1e-6, 0) / 0.4e-6)
    assert measure.settle_time(time, falling, 0.1e-6, 0.01) == pytest.approx(0.4e-6 * np.log(100), rel=1e-2)


def test_settle_time_fails_while_moving():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="still moving"):
        measure.settle_time(time, time * 1e6, 0.1e-6, 0.01)


def test_rising_edges_of_a_sine():
    time = np.linspace(0, 3e-6, 30001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 1e6 * time - 0.3)
    edges = measure.rising_edges(time, value, 0.6)
    assert edges == pytest.approx([(0.3 / (2 * np.pi) + n) * 1e-6 for n in range(3)], abs=1e-10)
    assert measure.rising_edges(time, -value, -0.6) == pytest.approx([(0.3 / (2 * np.pi) + n + 0.5) * 1e-6 for n in range(3)], abs=1e-10)


def test_rising_edges_needs_a_waveform():
    with pytest.raises(MeasureError):
        measure.rising_edges([0.0], [1.0], 0.5)
