"""Figures of the regcpa benches, computed from sampled waveforms."""

import math

import numpy as np

from .wrdata import MeasureError

SAMPLES_PER_PERIOD = 256


def _window(time, value, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} s to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the waveform ({time[0]:g} s to {time[-1]:g} s)")
    return np.asarray(time, float), np.asarray(value, float)


def harmonics(time, value, frequency, start, periods, count=3):
    """Peak amplitudes of harmonics 1 to count, from a DFT over a whole number of carrier periods.

    The waveform is resampled onto a uniform grid, so ngspice's uneven time steps do not leak.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"the DFT needs a whole number of periods, not {periods}")
    stop = start + periods / frequency
    time, value = _window(time, value, start, stop)
    points = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) / (points * frequency / periods)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    return [2 / points * abs(np.sum(samples * np.exp(-1j * harmonic * phase))) for harmonic in range(1, count + 1)]


def power_dbm(amplitude, load=50.0):
    """Average power of a sine of the given peak amplitude into a resistive load, in dBm."""
    if amplitude <= 0:
        raise MeasureError("no signal at the carrier")
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


def dbc(amplitude, carrier):
    if carrier <= 0:
        raise MeasureError("no signal at the carrier")
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude / carrier)


def mean_power(time, voltage, current, start, stop):
    """Mean power delivered by a source over a window.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers power shows a negative current.
    """
    time, voltage = _window(time, voltage, start, stop)
    current = np.asarray(current, float)
    grid = np.linspace(start, stop, 20001)
    product = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(product, grid) / (stop - start))


def mean_current(time, current, start, stop):
    """Mean current delivered by a source over a window, positive when it supplies, in the source convention
    of mean_power."""
    time, current = _window(time, current, start, stop)
    grid = np.linspace(start, stop, 20001)
    return float(-np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def drain_efficiency_pct(load_power, supply_power):
    if supply_power <= 0:
        raise MeasureError(f"the output stage draws no power from its supply ({supply_power:g} W)")
    return 100 * load_power / supply_power


def count_pulses(time, value, high, low=None):
    """Rising pulses that cross high after having been below low (hysteresis against ringing)."""
    low = high / 2 if low is None else low
    if low >= high:
        raise MeasureError("the low threshold must lie below the high one")
    count, armed = 0, value[0] < low
    for sample in value:
        if armed and sample > high:
            count, armed = count + 1, False
        elif sample < low:
            armed = True
    return count


def rising_edges(time, value, threshold):
    """Times at which the waveform rises through threshold, interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two or more samples of time and value")
    above = value >= threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - value[crossings]) / (value[crossings + 1] - value[crossings])
    return [float(t) for t in time[crossings] + share * (time[crossings + 1] - time[crossings])]


def low_during(time, value, threshold, start, stop):
    """The first time in [start, stop] at which the logic signal lies below threshold, or None."""
    time, value = _window(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, value)
    if edges[0] < threshold:
        return start
    below = np.nonzero(inside & (value < threshold))[0]
    if below.size:
        return float(time[below[0]])
    return stop if edges[1] < threshold else None


def peak_difference(time_a, a, time_b, b, start, stop):
    """Largest magnitude of a - b over a window, with b taken onto a's time points."""
    time_a, a = _window(time_a, a, start, stop)
    inside = (time_a >= start) & (time_a <= stop)
    difference = a[inside] - np.interp(time_a[inside], time_b, b)
    return float(np.max(np.abs(difference)))


def settle_time(time, value, start, tolerance):
    """Time after start at which the waveform last lay outside tolerance (a fraction) of its final value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[-1] <= start:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before {start:g} s")
    final = value[-1]
    band = tolerance * max(abs(final), 1e-3)
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    settled = float(time[outside[-1] + 1]) if outside.size and outside[-1] + 1 < len(time) else time[-1]
    # a waveform that only reaches its band in the last tenth of the record may not have settled at all
    if settled > start + 0.9 * (time[-1] - start):
        raise MeasureError("the waveform is still moving at its end")
    return settled - start if outside.size else 0.0


def worst(figures):
    """The name and value of the largest figure of a dict."""
    if not figures:
        raise MeasureError("no figure to choose the worst from")
    name = max(figures, key=figures.get)
    return name, figures[name]


def droop_mv(time, value, start, stop, span=100e-6):
    """Magnitude of the held voltage's slope over a window, as the change over span, in mV."""
    time, value = _window(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points in the droop window")
    slope = np.polyfit(time[inside], value[inside], 1)[0]
    return abs(slope) * span * 1e3


def pout_error_db(model_dbm, transistor_dbm):
    """Agreement of the model with the transistors: the magnitude of the difference, whichever is higher."""
    if not all(map(math.isfinite, (model_dbm, transistor_dbm))):
        raise MeasureError("an output power is not finite")
    return abs(model_dbm - transistor_dbm)
