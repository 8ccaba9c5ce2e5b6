"""Post steps of the tx, hold, startup and core benches: read the waveforms a deck wrote and print its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wrdata import MeasureError, read

CARRIER_HZ = 403.5e6

TX_CAL = ["phi1", "cal_done", "vdd"]
TX_RF = ["ant", "vddpa", "i_vddpa", "vdd", "i_vdd", "drainp", "drainn", "midp", "midn", "gatep", "gaten"]
HOLD = ["vhold", "cal_done", "vdd"]
STARTUP = ["drvp", "drvn", "mirror"]
CORE = ["ant", "vddpa", "i_vddpa"]


def tx(folder, carrier_start=3.4e-6, window_start=3.56e-6, periods=16, load=50.0):
    cal = read(folder / "tx_cal.dat", TX_CAL)
    rf = read(folder / "tx_rf.dat", TX_RF)
    window_stop = window_start + periods / CARRIER_HZ
    vdd = float(cal["vdd"][1][-1])

    late = measure.low_during(*cal["cal_done"], vdd / 2, carrier_start, window_stop)
    if late is not None:
        raise MeasureError(f"cal_done is low at {late * 1e6:.4f} us, after the carrier started at {carrier_start * 1e6:g} us")

    figures = {"charge_pulses": measure.count_pulses(*cal["phi1"], high=0.7 * vdd, low=0.3 * vdd)}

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

    stress = {}
    for side in "pn":
        drain, middle, gate = rf["drain" + side], rf["mid" + side], rf["gate" + side]
        zero = (drain[0], 0 * drain[1])
        pairs = {
            f"lower_ds_{side}": (middle, zero),
            f"lower_gd_{side}": (middle, gate),
            f"lower_gs_{side}": (gate, zero),
            f"upper_ds_{side}": (drain, middle),
            f"upper_gd_{side}": (drain, rf["vdd"]),
            f"upper_gs_{side}": (rf["vdd"], middle),
        }
        for name, (a, b) in pairs.items():
            stress[name] = measure.peak_difference(*a, *b, window_start, window_stop)
        figures[f"drain_bulk_{side}_v"] = measure.peak_difference(*drain, *zero, window_start, window_stop)
    for kind in ("lower_ds", "lower_gd", "lower_gs", "upper_ds", "upper_gd", "upper_gs"):
        figures[kind + "_v"] = max(stress[kind + "_p"], stress[kind + "_n"])
    figures["stress_v"] = measure.worst(stress)[1]
    return figures


def hold(folder, fit_start=8.4e-6, fit_stop=28.4e-6, second_at=33e-6):
    waves = read(folder / "hold.dat", HOLD)
    vdd = float(waves["vdd"][1][-1])
    time, vhold = waves["vhold"]

    late = measure.low_during(*waves["cal_done"], vdd / 2, fit_start, fit_stop)
    if late is not None:
        raise MeasureError(f"cal_done is low at {late * 1e6:.4f} us, inside the droop window")
    if measure.low_during(*waves["cal_done"], vdd / 2, fit_stop, second_at) is None:
        raise MeasureError("the second calibration never started: cal_done stayed high")
    if measure.low_during(*waves["cal_done"], vdd / 2, second_at, time[-1]) is not None:
        raise MeasureError(f"the second calibration had not finished by {second_at * 1e6:g} us")

    first = float(np.interp(fit_start, time, vhold))
    again = float(np.interp(second_at, time, vhold))
    return {
        "droop_mv": measure.droop_mv(time, vhold, fit_start, fit_stop),
        "vhold_v": first,
        "recal_diff_mv": abs(again - first) * 1e3,
    }


def startup(folder, ramp_end=0.1e-6, tolerance=0.01):
    waves = read(folder / "startup.dat", STARTUP)
    figures = {name + "_settle_us": measure.settle_time(*waves[name], ramp_end, tolerance) * 1e6 for name in STARTUP}
    figures["settle_us"] = max(figures.values())
    return figures


def core(folder, window_start=110e-9, periods=16, load=50.0):
    return core_file(folder / "core.dat", window_start, periods, load)


def core_file(path, window_start, periods=16, load=50.0):
    waves = read(path, CORE)
    window_stop = window_start + periods / CARRIER_HZ
    fundamental = measure.harmonics(*waves["ant"], CARRIER_HZ, window_start, periods)[0]
    pair_power = measure.mean_power(*waves["vddpa"], waves["i_vddpa"][1], window_start, window_stop)
    return {
        "pout_dbm": measure.power_dbm(fundamental, load),
        "drain_eff_pct": measure.drain_efficiency_pct(fundamental**2 / (2 * load), pair_power),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tx", "hold", "startup", "core"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = {"tx": tx, "hold": hold, "startup": startup, "core": core}[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"{args.bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
