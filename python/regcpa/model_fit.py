"""Parameters of the real-number model, fitted to the block runs of one corner, and the same laws in Python."""

import math
import re
from pathlib import Path

import numpy as np

from .wrdata import MeasureError

MIRROR = 4
PULSES = 16
LOAD_OHM = 50.0
SUPPLY_REF = 1.2
TEMP_REF = 27.0


class FitError(MeasureError):
    """A fit has too few points, garbled points, or no solution."""


def _table(points, width, name):
    try:
        table = np.array([[float(value) for value in point] for point in points], float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: a point is not a row of numbers") from None
    if table.ndim != 2 or table.shape[1] != width:
        raise FitError(f"{name}: each point needs {width} numbers")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{name}: a value is not finite")
    return table


def _need(table, name, count, **spread):
    if len(table) < count:
        raise FitError(f"{name}: {len(table)} points, at least {count} needed")
    for what, column in spread.items():
        if len(np.unique(np.round(table[:, column], 9))) < 2:
            raise FitError(f"{name}: every point has the same {what}")


def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt with numerical derivatives. Returns the parameters and the residual."""
    params = np.array(start, float)
    error = residual(params)
    if not np.all(np.isfinite(error)):
        raise FitError("the fit's starting point gives no finite residual")
    cost, damping = error @ error, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(params)))
        for index in range(len(params)):
            step = np.zeros_like(params)
            step[index] = 1e-6 * max(abs(params[index]), 1e-3)
            jacobian[:, index] = (residual(params + step) - residual(params - step)) / (2 * step[index])
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + change
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error if np.all(np.isfinite(trial_error)) else math.inf
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return params, error
        converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.all(np.abs(change) < 1e-12 * (1 + np.abs(params)))
        params, error, cost, damping = trial, trial_error, trial_cost, damping / 3
        if converged:
            break
    return params, error


def _linear(design, target):
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    return solution, design @ solution - target


# ring and non-overlap clocks

RING = ("ring_rc_ns", "ring_rc_tc", "ring_vtrip_v", "ring_vtrip_dv", "ring_vtrip_tc", "ring_vtrip_tc2",
        "ring_fall_ns", "ring_fall_dv", "ring_fall_dv2", "ring_fall_tc", "ring_fall_dvtc",
        "noc_gap_ns", "noc_gap_dv", "noc_gap_tc")


def _trip(p, vddpa, delta_v, delta_t):
    return p[0] + p[1] * delta_v + p[2] * delta_t + p[3] * delta_t**2


def ring_times(params, vddpa, temp):
    """Rise, fall, clk high time, period and phi1 width in ns."""
    delta_v, delta_t = vddpa - SUPPLY_REF, temp - TEMP_REF
    trip = _trip([params[name] for name in RING[2:6]], vddpa, delta_v, delta_t)
    if not 0 < trip < vddpa:
        raise FitError(f"ring trip point {trip:.3f} V lies outside 0 to {vddpa} V")
    rise = params["ring_rc_ns"] * (1 + params["ring_rc_tc"] * delta_t) * math.log(vddpa / (vddpa - trip))
    fall = params["ring_fall_ns"] * math.exp(params["ring_fall_dv"] * delta_v + params["ring_fall_dv2"] * delta_v**2
                                             + params["ring_fall_tc"] * delta_t + params["ring_fall_dvtc"] * delta_v * delta_t)
    gap = params["noc_gap_ns"] * math.exp(params["noc_gap_dv"] * delta_v + params["noc_gap_tc"] * delta_t)
    high = 2 * rise + fall
    return {"rise": rise, "fall": fall, "high": high, "period": 3 * (rise + fall), "t1": high - gap}


def fit_ring(points):
    """points: (vddpa, temp, clk high ns, clk low ns, phi1 width ns), steady state, at least three supplies and temperatures.

    clk is high for two rises and a fall and low for a rise and two falls, which splits the two."""
    table = _table(points, 5, "ring")
    _need(table, "ring", 7, supply=0, temperature=1)
    vddpa, temp, high, low, t1 = table.T
    if len(np.unique(vddpa)) < 3 or len(np.unique(temp)) < 3:
        raise FitError("ring: the points need three supplies and three temperatures")
    rise, fall, gap = (2 * high - low) / 3, (2 * low - high) / 3, high - t1
    if np.any(rise <= 0) or np.any(fall <= 0) or np.any(gap <= 0):
        raise FitError("ring: a point gives no positive rise, fall or non-overlap gap")
    delta_v, delta_t = vddpa - SUPPLY_REF, temp - TEMP_REF

    def rise_error(p):
        trip = _trip(p[2:], vddpa, delta_v, delta_t)
        if np.any(trip <= 0) or np.any(trip >= vddpa):
            return np.full_like(rise, np.inf)
        return p[0] * (1 + p[1] * delta_t) * np.log(vddpa / (vddpa - trip)) / rise - 1

    start_trip = 0.4
    start_rc = float(np.mean(rise / np.log(vddpa / (vddpa - start_trip))))
    rise_params, error = least_squares(rise_error, [start_rc, 0, start_trip, 0, 0, 0])
    if np.max(np.abs(error)) > 0.01:
        raise FitError(f"ring: the rise law misses a point by {100 * np.max(np.abs(error)):.2f} %")

    ones = np.ones_like(delta_v)
    fall_params, fall_error = _linear(np.column_stack([ones, delta_v, delta_v**2, delta_t, delta_v * delta_t]), np.log(fall))
    gap_params, gap_error = _linear(np.column_stack([ones, delta_v, delta_t]), np.log(gap))
    if max(np.max(np.abs(fall_error)), np.max(np.abs(gap_error))) > 0.03:
        raise FitError("ring: the fall or gap law misses a point by more than 3 %")
    fall_params[0], gap_params[0] = math.exp(fall_params[0]), math.exp(gap_params[0])
    return dict(zip(RING, map(float, [*rise_params, *fall_params, *gap_params])))


# voltage-to-current converter

CONVERTER = ("conv_mirror", "conv_vref_v", "conv_vref_dv", "conv_vref_tc", "conv_k", "conv_r_kohm", "conv_r_tc",
             "conv_vgs_v", "conv_vgs_dv", "conv_vgs_dv2", "conv_vgs_tc", "conv_vgs_dvtc")
REFERENCE = CONVERTER[1:4]
DROP = CONVERTER[7:]


def _reference_terms(delta_v, delta_t):
    return [np.ones_like(delta_v), delta_v, delta_t]


def _drop_terms(delta_v, delta_t):
    return [np.ones_like(delta_v), delta_v, delta_v**2, delta_t, delta_v * delta_t]


def reference(params, vddpa, temp):
    """The regulated node, vbg / 3 + b Vgs,r, in V."""
    delta_v, delta_t = vddpa - SUPPLY_REF, temp - TEMP_REF
    return sum(params[name] * term for name, term in zip(REFERENCE, _reference_terms(delta_v, delta_t)))


def iref_ua(params, vddpa, temp):
    delta_v, delta_t = vddpa - SUPPLY_REF, temp - TEMP_REF
    vgs = sum(params[name] * term for name, term in zip(DROP, _drop_terms(delta_v, delta_t)))
    tap = params["conv_k"] * (vddpa - vgs)
    resistance = params["conv_r_kohm"] * (1 + params["conv_r_tc"] * delta_t)
    return float(1e3 * params["conv_mirror"] * (reference(params, vddpa, temp) - tap) / resistance)


def fit_converter(points):
    """points: (vddpa, temp, output current uA, regulated node at Rv's top V, drop from vddpa to the tap divider's top V).

    The regulated node follows the replica's gate voltage, so it moves with the supply and the temperature. The drop
    is the diode's Vgs,d and its enable switch."""
    table = _table(points, 5, "converter")
    _need(table, "converter", 7, supply=0, temperature=1)
    vddpa, temp, current, vref, drop = table.T
    if len(np.unique(vddpa)) < 3 or len(np.unique(temp)) < 2:
        raise FitError("converter: the points need three supplies and two temperatures")
    if np.any(current <= 0):
        raise FitError("converter: a point gives no output current")
    delta_v, delta_t = vddpa - SUPPLY_REF, temp - TEMP_REF
    reference_params, reference_error = _linear(np.column_stack(_reference_terms(delta_v, delta_t)), vref)
    if np.max(np.abs(reference_error)) > 1e-3:
        raise FitError(f"converter: the reference law misses a point by {1e3 * np.max(np.abs(reference_error)):.2f} mV")
    drop_params, drop_error = _linear(np.column_stack(_drop_terms(delta_v, delta_t)), drop)
    if np.max(np.abs(drop_error)) > 2e-3:
        raise FitError(f"converter: the Vgs,d law misses a point by {1e3 * np.max(np.abs(drop_error)):.1f} mV")
    level = np.column_stack(_reference_terms(delta_v, delta_t)) @ reference_params

    def current_error(p):
        return 1e3 * MIRROR * (level - p[0] * (vddpa - drop)) / (p[1] * (1 + p[2] * delta_t)) / current - 1

    (k, resistance, r_tc), error = least_squares(current_error, [0.2, 100.0, 0.0])
    if np.max(np.abs(error)) > 0.01:
        raise FitError(f"converter: the current law misses a point by {100 * np.max(np.abs(error)):.2f} %")
    return dict(zip(CONVERTER, map(float, [MIRROR, *reference_params, k, resistance, r_tc, *drop_params])))


# integrator

INTEGRATOR = ("int_ref_vddpa_v", "int_ref_temp_c", "int_ch_pf", "int_extra_ns", "int_cin_ff", "int_hold_mv",
              "int_vc_v", "int_vc_dv", "int_vc_tc", "int_vc_width_v")
COMPRESSION_WIDTH = 0.025


def pulse_step(params, iref, t1, vhold, vddpa, temp):
    """Rise of the held bias in V over one phi1 pulse of t1 ns from Iref in uA.

    The charge falls off as the held bias nears vc, where the phi1 switch and the mirror run out of headroom."""
    limit = (params["int_vc_v"] + params["int_vc_dv"] * (vddpa - params["int_ref_vddpa_v"])
             + params["int_vc_tc"] * (temp - params["int_ref_temp_c"]))
    share = 1 - math.exp(min((vhold - limit) / params["int_vc_width_v"], 50.0))
    charge = iref * 1e-6 * (t1 + params["int_extra_ns"]) * 1e-9 * share - params["int_cin_ff"] * 1e-15 * vhold
    return charge / (params["int_ch_pf"] * 1e-12)


def held_bias(params, iref, t1, vddpa, temp):
    """Held bias in V after sixteen pulses from zero and the hold switch's step."""
    vhold = 0.0
    for _ in range(PULSES):
        vhold += pulse_step(params, iref, t1, vhold, vddpa, temp)
    return vhold - params["int_hold_mv"] * 1e-3


def cliff(vheld, current):
    """The held voltage at which the current through the phi1 switch has fallen to half its first value, or None."""
    vheld, current = np.asarray(vheld, float), np.asarray(current, float)
    if len(vheld) < 3 or len(vheld) != len(current) or not np.all(np.isfinite(current)) or np.any(np.diff(vheld) <= 0):
        raise FitError("charge curve: not a rising sweep of finite currents")
    if current[0] <= 0:
        raise FitError("charge curve: no current at the start of the sweep")
    below = np.nonzero(current < current[0] / 2)[0]
    if not below.size:
        return None
    after, before = below[0], below[0] - 1
    share = (current[before] - current[0] / 2) / (current[before] - current[after])
    return float(vheld[before] + share * (vheld[after] - vheld[before]))


def fit_cliff(points, vddpa, temp):
    """points: (vddpa, temp, voltage where the charge current halves). The voltage at the given supply and temperature,
    and its slopes."""
    table = _table(points, 3, "charge cliff")
    _need(table, "charge cliff", 4, supply=0, temperature=1)
    supply, temperature, voltage = table.T
    design = np.column_stack([np.ones_like(supply), supply - vddpa, temperature - temp])
    (level, per_volt, per_kelvin), error = _linear(design, voltage)
    if np.max(np.abs(error)) > 0.03:
        raise FitError(f"charge cliff: the linear law misses a point by {1e3 * np.max(np.abs(error)):.0f} mV")
    return {"int_vc_v": float(level), "int_vc_dv": float(per_volt), "int_vc_tc": float(per_kelvin)}


def fit_integrator(runs, iref, vddpa, temp, limit):
    """runs: (phi1 width ns, held bias before each of the sixteen pulses and before hold, bias after hold) at one supply
    and temperature, with Iref in uA there and the headroom limit from fit_cliff."""
    try:
        table = [(float(t1), np.array(samples, float), float(after)) for t1, samples, after in runs]
    except (TypeError, ValueError):
        raise FitError("integrator: a run is not a width, a list of samples and a final bias") from None
    if len(table) < 2:
        raise FitError(f"integrator: {len(table)} runs, at least 2 needed")
    if any(samples.shape != (PULSES + 1,) or not np.all(np.isfinite(samples)) or not math.isfinite(after)
           for _, samples, after in table):
        raise FitError(f"integrator: each run needs {PULSES + 1} finite samples")
    widths = np.array([t1 for t1, _, _ in table])
    if np.ptp(widths) < 0.05 * np.mean(widths):
        raise FitError("integrator: the phi1 widths lie within 5 % of each other")
    if not (math.isfinite(iref) and iref > 0):
        raise FitError(f"integrator: Iref {iref} uA is not a positive current")
    fixed = {"int_ref_vddpa_v": vddpa, "int_ref_temp_c": temp, "int_hold_mv": 0.0, "int_vc_width_v": COMPRESSION_WIDTH} | limit
    names = ("int_ch_pf", "int_extra_ns", "int_cin_ff")
    start = [10.0, 2.0, 50.0]
    # the runs place the limit themselves only where they come near the DC cliff; elsewhere it stays there
    if max(float(samples[-1]) for _, samples, _ in table) > limit["int_vc_v"] - 4 * COMPRESSION_WIDTH:
        names, start = (*names, "int_vc_v"), [*start, limit["int_vc_v"]]

    def error(p):
        params = fixed | dict(zip(names, p))
        misses = []
        for t1, samples, _ in table:
            vhold = samples[0]
            for measured in samples[1:]:
                vhold += pulse_step(params, iref, t1, vhold, vddpa, temp)
                misses.append(vhold - measured)
        return np.array(misses) * 1e3

    found, misses = least_squares(error, start)
    if found[0] <= 0 or np.max(np.abs(misses)) > 2.0:
        raise FitError(f"integrator: the pulse law misses a sample by {np.max(np.abs(misses)):.2f} mV")
    hold = 1e3 * float(np.mean([samples[-1] - after for _, samples, after in table]))
    return fixed | dict(zip(names, map(float, found))) | {"int_hold_mv": hold}


# output stage

OUTPUT = ("out_ref_vddpa_v", "out_ref_temp_c", "out_vth_v", "out_soft_v", "out_gain", "out_vsat_v", "out_knee",
          "out_vth_dv", "out_gain_dv", "out_vsat_dv", "out_vth_tc", "out_gain_tc", "out_vsat_tc",
          "out_eff_k", "out_eff_bias", "out_eff_dv", "out_eff_tc")
RANGES = ("lo", "hi")


def output_names(range_name="lo"):
    """The output stage's parameter names of one range: out_* for the low range, out_hi_* for the high range."""
    if range_name not in RANGES:
        raise FitError(f"no range {range_name!r}: give lo or hi")
    return OUTPUT if range_name == "lo" else tuple("out_hi_" + name[len("out_"):] for name in OUTPUT)


def _amplitude(vbias, delta_v, delta_t, p):
    vth, soft, gain, vsat, knee, vth_dv, gain_dv, vsat_dv, vth_tc, gain_tc, vsat_tc = p
    threshold = vth + vth_dv * delta_v + vth_tc * delta_t
    drive = gain * np.exp(gain_dv * delta_v + gain_tc * delta_t) * soft * np.logaddexp(0, (vbias - threshold) / soft)
    limit = vsat * (1 + vsat_dv * delta_v + vsat_tc * delta_t)
    return drive / (1 + (drive / limit) ** knee) ** (1 / knee)


def dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * LOAD_OHM) / 1e-3)


def output(params, vbias, vddpa, temp, range_name="lo"):
    """Output power in dBm and drain efficiency in % of the carrier at the antenna."""
    p = dict(zip(OUTPUT, (params[name] for name in output_names(range_name))))
    delta_v, delta_t = vddpa - p["out_ref_vddpa_v"], temp - p["out_ref_temp_c"]
    amplitude = float(_amplitude(vbias, delta_v, delta_t, [p[name] for name in OUTPUT[2:13]]))
    efficiency = p["out_eff_k"] * amplitude / vddpa * math.exp(
        p["out_eff_bias"] * (vbias - 0.3) + p["out_eff_dv"] * delta_v + p["out_eff_tc"] * delta_t)
    return float(dbm(amplitude)), efficiency


def fit_output(points, vddpa_ref, temp_ref, range_name="lo"):
    """points: (bias V, vddpa V, temp C, output power dBm, drain efficiency %). The points at the reference supply and
    temperature set the bias law; the others set its supply and temperature terms. The names are the range's own."""
    names = output_names(range_name)
    table = _table(points, 5, "output")
    vbias, vddpa, temp, pout, efficiency = table.T
    delta_v, delta_t = vddpa - vddpa_ref, temp - temp_ref
    centre = (np.abs(delta_v) < 1e-6) & (np.abs(delta_t) < 1e-6)
    _need(table[centre], "output at the reference supply and temperature", 6, bias=0)
    if len(np.unique(vddpa)) < 2 or len(np.unique(temp)) < 2:
        raise FitError("output: the points need a second supply and a second temperature")
    if np.any(efficiency <= 0):
        raise FitError("output: a point gives no efficiency")

    def centre_error(p):
        return dbm(_amplitude(vbias[centre], 0, 0, [*p, 0, 0, 0, 0, 0, 0])) - pout[centre]

    amplitude = np.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (pout / 10))
    start = [float(np.min(vbias[centre])), 0.08, 1.0, 1.1 * float(np.max(amplitude[centre])), 2.5]
    shape, error = least_squares(centre_error, start)
    if np.max(np.abs(error)) > 0.3:
        raise FitError(f"output: the bias law misses a point by {np.max(np.abs(error)):.2f} dB")

    def corner_error(p):
        return dbm(_amplitude(vbias, delta_v, delta_t, [*shape, *p])) - pout

    terms, error = least_squares(corner_error, [0.0] * 6)
    if np.max(np.abs(error)) > 1.0:
        raise FitError(f"output: the supply and temperature terms miss a point by {np.max(np.abs(error)):.2f} dB")

    design = np.column_stack([np.ones_like(vbias), vbias - 0.3, delta_v, delta_t])
    (scale, per_bias, per_volt, per_kelvin), _ = _linear(design, np.log(efficiency * vddpa / amplitude))
    values = (vddpa_ref, temp_ref, *shape, *terms, math.exp(scale), per_bias, per_volt, per_kelvin)
    return dict(zip(names, map(float, values)))


# parameter files

NAME = re.compile(r"[a-z][a-z0-9_]*")


def write_params(path, params, first_line):
    lines = [f"# {first_line}"]
    for name, value in params.items():
        if not NAME.fullmatch(name) or not math.isfinite(value):
            raise FitError(f"parameter {name} = {value} can't be written")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameters of a file of 'name value' lines; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            value = float(words[1]) if len(words) == 2 and NAME.fullmatch(words[0]) else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise FitError(f"{path}:{number}: not a name and a number: {line.strip()[:60]!r}")
        if words[0] in params:
            raise FitError(f"{path}:{number}: {words[0]} is given twice")
        params[words[0]] = value
    return params


def law(params, vddpa, temp, range_name="lo"):
    """Figures of one calibration by the model's laws: ring times, Iref, held bias, output power and efficiency."""
    times = ring_times(params, vddpa, temp)
    current = iref_ua(params, vddpa, temp)
    vhold = held_bias(params, current, times["t1"], vddpa, temp)
    pout, efficiency = output(params, vhold, vddpa, temp, range_name)
    return {"tring_ns": times["period"], "t1_ns": times["t1"], "iref_ua": current, "vhold_v": vhold,
            "pout_dbm": pout, "drain_eff_pct": efficiency}
