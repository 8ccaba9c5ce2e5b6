"""Post steps of the tx, tx_hi, hold, standby, startup and core benches: read the waveforms a deck wrote and print its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wrdata import MeasureError, read

CARRIER_HZ = 403.5e6

TX_CAL = ["phi1", "cal_done", "vdd"]
PAIR = ["drainp", "drainn", "midp", "midn", "gatep", "gaten", "casc"]
TX_RF = ["ant", "vddpa", "i_vddpa", "vdd", "i_vdd", *PAIR, *("idle_" + name for name in PAIR)]
HOLD = ["vhold", "cal_done", "vdd", "i_vdd", "vddpa", "i_vddpa"]
STARTUP = ["drvp", "drvn", "mirror"]
STANDBY = ["vdd", "i_vdd", "vddpa", "i_vddpa", "vhold", "cal_done", "drvp", "drvn"]
CORE = ["ant", "vddpa", "i_vddpa"]
CORE_PAIR = ["vdd", "i_vdd", *PAIR, *("idle_" + name for name in PAIR)]


def tx(folder, carrier_start=3.4e-6, window_start=3.56e-6, periods=16, load=50.0, range_change=None):
    """range_change is the time between two calibrations when the run changes range, whose pulses count apart."""
    cal = read(folder / "tx_cal.dat", TX_CAL)
    rf = read(folder / "tx_rf.dat", TX_RF)
    window_stop = window_start + periods / CARRIER_HZ
    vdd = float(cal["vdd"][1][-1])

    late = measure.low_during(*cal["cal_done"], vdd / 2, carrier_start, window_stop)
    if late is not None:
        raise MeasureError(f"cal_done is low at {late * 1e6:.4f} us, after the carrier started at {carrier_start * 1e6:g} us")

    time, phi1 = cal["phi1"]
    figures = {}
    if range_change is not None:
        if measure.low_during(*cal["cal_done"], vdd / 2, range_change - 0.1e-6, range_change - 0.01e-6) is not None:
            raise MeasureError(f"the first calibration had not finished by {range_change * 1e6:g} us")
        before = time < range_change
        figures["charge_pulses_first"] = measure.count_pulses(time[before], phi1[before], high=0.7 * vdd, low=0.3 * vdd)
        time, phi1 = time[~before], phi1[~before]
    figures["charge_pulses"] = measure.count_pulses(time, phi1, high=0.7 * vdd, low=0.3 * vdd)

    fundamental, second, third = measure.harmonics(*rf["ant"], CARRIER_HZ, window_start, periods)
    load_power = fundamental**2 / (2 * load)
    pair_power = measure.mean_power(*rf["vddpa"], rf["i_vddpa"][1], window_start, window_stop)
    core_power = measure.mean_power(*rf["vdd"], rf["i_vdd"][1], window_start, window_stop)
    figures |= {
        "pout_dbm": measure.power_dbm(fundamental, load),
        "h2_dbc": measure.dbc(second, fundamental),
        "h3_dbc": measure.dbc(third, fundamental),
        "drain_eff_pct": measure.drain_efficiency_pct(load_power, pair_power),
        "global_eff_pct": measure.drain_efficiency_pct(load_power, pair_power + core_power),
        "supply_mw": (pair_power + core_power) * 1e3,
        "pair_uw": pair_power * 1e6,
    }

    active = pair_stress(rf, "", window_start, window_stop)
    for kind in ("lower_ds", "lower_gd", "lower_gs", "upper_ds", "upper_gd", "upper_gs"):
        figures[kind + "_v"] = max(active[kind + "_p"], active[kind + "_n"])
    for side in "pn":
        figures[f"drain_bulk_{side}_v"] = active[f"drain_bulk_{side}"]
    figures["stress_v"] = peak_stress(active)
    idle = pair_stress(rf, "idle_", window_start, window_stop)
    figures["idle_stress_v"] = peak_stress(idle)
    return figures


def tx_hi(folder, carrier_start=6.9e-6, window_start=7.06e-6, periods=16, load=50.0, range_change=3.3e-6):
    return tx(folder, carrier_start, window_start, periods, load, range_change)


def peak_stress(stress):
    """Highest voltage across two terminals of a pair's devices, leaving out the drains' junctions to bulk."""
    return measure.worst({name: value for name, value in stress.items() if not name.startswith("drain_bulk")})[1]


def pair_stress(rf, prefix, start, stop):
    """Peak voltage across each pair of terminals of one cascode pair's four devices, and each drain to bulk.

    The cascode gate is read from the pair's casc waveform where the file has one, and is vdd otherwise.
    """
    stress = {}
    cascode = rf.get(prefix + "casc", rf["vdd"])
    for side in "pn":
        drain, middle, gate = (rf[prefix + name + side] for name in ("drain", "mid", "gate"))
        zero = (drain[0], 0 * drain[1])
        pairs = {
            f"lower_ds_{side}": (middle, zero),
            f"lower_gd_{side}": (middle, gate),
            f"lower_gs_{side}": (gate, zero),
            f"upper_ds_{side}": (drain, middle),
            f"upper_gd_{side}": (drain, cascode),
            f"upper_gs_{side}": (cascode, middle),
            f"drain_bulk_{side}": (drain, zero),
        }
        for name, (a, b) in pairs.items():
            stress[name] = measure.peak_difference(*a, *b, start, stop)
    return stress


def hold(folder, fit_start=8.4e-6, fit_stop=28.4e-6, second_at=33e-6, standby_start=33.5e-6, wake=43.5e-6,
         release=44.5e-6, third_at=47.4e-6):
    waves = read(folder / "hold.dat", HOLD)
    vdd = float(waves["vdd"][1][-1])
    time, vhold = waves["vhold"]
    done_time, done = waves["cal_done"]

    late = measure.low_during(done_time, done, vdd / 2, fit_start, fit_stop)
    if late is not None:
        raise MeasureError(f"cal_done is low at {late * 1e6:.4f} us, inside the droop window")
    if measure.low_during(done_time, done, vdd / 2, fit_stop, second_at) is None:
        raise MeasureError("the second calibration never started: cal_done stayed high")
    if measure.low_during(done_time, done, vdd / 2, second_at, standby_start - 0.1e-6) is not None:
        raise MeasureError(f"the second calibration had not finished by {second_at * 1e6:g} us")
    standing = (done_time > standby_start + 0.1e-6) & (done_time < release)
    if np.any(done[standing] > vdd / 2):
        raise MeasureError("cal_done stayed high in standby")
    finished = [edge for edge in measure.rising_edges(done_time, done, vdd / 2) if release < edge <= third_at]
    if not finished:
        raise MeasureError(f"the calibration after the wake had not finished by {third_at * 1e6:g} us")

    # the wake with its calibration, from tx_en to cal_done
    energy = sum(measure.mean_power(*waves[supply], waves["i_" + supply][1], wake, finished[0])
                 for supply in ("vdd", "vddpa")) * (finished[0] - wake)

    first, again, third = np.interp([fit_start, second_at, third_at], time, vhold)
    return {
        "droop_mv": measure.droop_mv(time, vhold, fit_start, fit_stop),
        "vhold_v": float(first),
        "recal_diff_mv": abs(float(again - first)) * 1e3,
        "cycle_diff_mv": abs(float(third - first)) * 1e3,
        "wake_to_done_us": (finished[0] - wake) * 1e6,
        "wake_energy_nj": energy * 1e9,
    }


def standby(folder, first_at=3.4e-6, standby_start=3.5e-6, reset_low=1003.5e-6, wake=2003.5e-6, release=2004.5e-6,
            span=100e-6, tolerance=0.01):
    waves = read(folder / "standby.dat", STANDBY)
    vdd = float(waves["vdd"][1][-1])
    time, done = waves["cal_done"]

    if measure.low_during(time, done, vdd / 2, first_at - 0.1e-6, first_at) is not None:
        raise MeasureError(f"the calibration had not finished by {first_at * 1e6:g} us")
    standing = (time > standby_start + 0.1e-6) & (time < release)
    if np.any(done[standing] > vdd / 2):
        raise MeasureError("cal_done stayed high in standby")

    # both supplies, over the last span of each standby, clear of the next edge
    currents = {}
    for name, edge in (("reset_high", reset_low), ("reset_low", wake)):
        stop = edge - 0.1e-6
        currents[name] = sum(measure.mean_current(*waves[current], stop - span, stop) for current in ("i_vdd", "i_vddpa"))

    # the drivers' self-bias, settled within tolerance of its level at the end of the run
    wake_times = [measure.settle_time(*waves[name], wake, tolerance) for name in ("drvp", "drvn")]

    time, vhold = waves["vhold"]
    first, parked = np.interp([first_at, wake], time, vhold)
    return {
        "standby_ua": max(currents.values()) * 1e6,
        "standby_reset_high_ua": currents["reset_high"] * 1e6,
        "standby_reset_low_ua": currents["reset_low"] * 1e6,
        "standby_vhold_mv": float(parked) * 1e3,
        "wake_us": max(wake_times) * 1e6,
        "vhold_v": float(first),
    }


def startup(folder, ramp_end=0.1e-6, tolerance=0.01):
    waves = read(folder / "startup.dat", STARTUP)
    figures = {name + "_settle_us": measure.settle_time(*waves[name], ramp_end, tolerance) * 1e6 for name in STARTUP}
    figures["settle_us"] = max(figures.values())
    return figures


def core(folder, window_start=110e-9, periods=16, load=50.0):
    """Adds harmonics, supply power, both pairs' stress and the cascode gates' ripple where the deck wrote core_pair.dat."""
    figures = core_file(folder / "core.dat", window_start, periods, load)
    if (folder / "core_pair.dat").exists():
        figures |= core_pair(folder, window_start, periods, load)
    return figures


def core_file(path, window_start, periods=16, load=50.0):
    waves = read(path, CORE)
    window_stop = window_start + periods / CARRIER_HZ
    fundamental = measure.harmonics(*waves["ant"], CARRIER_HZ, window_start, periods)[0]
    pair_power = measure.mean_power(*waves["vddpa"], waves["i_vddpa"][1], window_start, window_stop)
    return {
        "pout_dbm": measure.power_dbm(fundamental, load),
        "drain_eff_pct": measure.drain_efficiency_pct(fundamental**2 / (2 * load), pair_power),
    }


def core_pair(folder, window_start, periods=16, load=50.0):
    waves = read(folder / "core.dat", CORE)
    pair = read(folder / "core_pair.dat", CORE_PAIR)
    window_stop = window_start + periods / CARRIER_HZ
    fundamental, second, third = measure.harmonics(*waves["ant"], CARRIER_HZ, window_start, periods)
    pair_power = measure.mean_power(*waves["vddpa"], waves["i_vddpa"][1], window_start, window_stop)
    core_power = measure.mean_power(*pair["vdd"], pair["i_vdd"][1], window_start, window_stop)
    active = pair_stress(pair, "", window_start, window_stop)
    idle = pair_stress(pair, "idle_", window_start, window_stop)
    time, cascode = pair["casc"]
    inside = (time >= window_start) & (time <= window_stop)
    return {
        "h2_dbc": measure.dbc(second, fundamental),
        "h3_dbc": measure.dbc(third, fundamental),
        "supply_mw": (pair_power + core_power) * 1e3,
        "stress_v": peak_stress(active),
        "idle_stress_v": peak_stress(idle),
        "casc_ripple_mv": float(np.ptp(cascode[inside])) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tx", "tx_hi", "hold", "standby", "startup", "core"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = {"tx": tx, "tx_hi": tx_hi, "hold": hold, "standby": standby, "startup": startup, "core": core}[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"{args.bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
