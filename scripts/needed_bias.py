#!/usr/bin/env python3
"""Gate bias that puts pa_core and pa_network at -12 dBm, or pa_core_hi and pa_network_hi at -2 dBm, found by a short
secant search at each corner point."""

import argparse
import concurrent.futures
import pathlib
import resource
import sys

import pa_map
from regcpa.rst import simple_table

TOLERANCE_DB = 0.01
MAX_RUNS = 6
SLOPE_GUESS = 30.0
MIN_SPACING = 0.004
BIAS_RANGE = (0.0, 0.8)

# checked against 400 ns of settling at seven corner points: at most 0.045 dB apart
SETTLE = 100e-9

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 85)

# starting bias at 1.2 V and 27 C, with the supply and temperature slopes of the first map
START = {"tt": 0.295, "ss": 0.37, "ff": 0.24, "sf": 0.34, "fs": 0.26}
START_PER_VOLT = -0.42
START_PER_KELVIN = -0.0002

FIGURES = ["eff_pct", "h2_dbc", "h3_dbc", "vmax"]


def points():
    rows = []
    for mos in PROCESSES:
        for vddpa in SUPPLIES:
            for temp in TEMPERATURES:
                rows.append(("process", mos, "typ", "typ", temp, vddpa))
    for res, cap in (("bcs", "typ"), ("wcs", "typ"), ("typ", "bcs"), ("typ", "wcs")):
        rows.append(("passive", "tt", res, cap, 27, 1.2))
    for temp in TEMPERATURES:
        rows.append(("locked", "ss", "wcs", "wcs", temp, 1.08))
        rows.append(("locked", "ff", "bcs", "bcs", temp, 1.32))
    rows += [
        ("crossing", "ss", "bcs", "bcs", -20, 1.08),
        ("crossing", "ff", "wcs", "wcs", 85, 1.32),
        ("crossing", "ss", "wcs", "wcs", -20, 1.32),
        ("crossing", "ff", "bcs", "bcs", 85, 1.08),
    ]
    return rows


# the points where the two ranges' needed biases are compared
TRACKING = [("process", mos, "typ", "typ", 27, 1.2) for mos in PROCESSES]
TRACKING += [("process", "tt", "typ", "typ", 27, vddpa) for vddpa in (1.08, 1.32)]
TRACKING += [("process", "tt", "typ", "typ", temp, 1.2) for temp in (-20, 85)]
TRACKING += [("locked", "ss", "wcs", "wcs", -20, 1.08), ("locked", "ff", "bcs", "bcs", 85, 1.32)]


def start_bias(mos, temp, vddpa):
    return START[mos] + START_PER_VOLT * (vddpa - 1.2) + START_PER_KELVIN * (temp - 27)


def clamp(bias):
    return min(max(bias, BIAS_RANGE[0]), BIAS_RANGE[1])


def error(run, target):
    return abs(run[1]["pout_dbm"] - target)


def nearest(runs, target):
    return min(runs, key=lambda run: error(run, target))


def partner(runs, best, target):
    """The run nearest the target that lies far enough from the best one to give a slope."""
    others = [run for run in runs if abs(run[0] - best[0]) >= MIN_SPACING]
    return nearest(others, target) if others else None


def next_bias(runs, target):
    best = nearest(runs, target)
    other = partner(runs, best, target)
    if other is None:
        step = (target - best[1]["pout_dbm"]) / SLOPE_GUESS
        if abs(step) < 1.5 * MIN_SPACING:
            step = 1.5 * MIN_SPACING if step >= 0 else -1.5 * MIN_SPACING
        return clamp(best[0] + max(min(step, 0.1), -0.1))
    slope = (best[1]["pout_dbm"] - other[1]["pout_dbm"]) / (best[0] - other[0])
    if slope <= 0:
        return clamp(best[0] + (0.02 if best[1]["pout_dbm"] < target else -0.02))
    return clamp(best[0] + (target - best[1]["pout_dbm"]) / slope)


def search(point, folder, high=False):
    target = pa_map.target_dbm(high)
    group, mos, res, cap, temp, vddpa = point
    corner = {"mos": mos, "res": res, "cap": cap, "temp": temp}
    stem = f"{group}_{mos}_{res}_{cap}_{temp}_{vddpa:.2f}".replace("-", "m")
    runs = []
    bias = start_bias(mos, temp, vddpa)
    while len(runs) < MAX_RUNS:
        figures = pa_map.run_deck(corner, vddpa, [bias], folder, f"{stem}_{len(runs)}", SETTLE, high)[0]
        runs.append((bias, figures))
        best = nearest(runs, target)
        if error(best, target) <= TOLERANCE_DB and partner(runs, best, target) is not None:
            break
        bias = next_bias(runs, target)

    best = nearest(runs, target)
    other = partner(runs, best, target)
    row = {"set": group, "mos": mos, "res": res, "cap": cap, "temp": temp, "vddpa": vddpa, "runs": len(runs),
           "pout_dbm": best[1]["pout_dbm"], "converged": error(best, target) <= TOLERANCE_DB and other is not None}
    row.update({name: best[1][name] for name in FIGURES})
    if other is None:
        row["vbias"], row["slope_db_per_mv"] = best[0], float("nan")
        return row
    slope = (best[1]["pout_dbm"] - other[1]["pout_dbm"]) / (best[0] - other[0])
    row["vbias"] = best[0] + (target - best[1]["pout_dbm"]) / slope
    row["slope_db_per_mv"] = slope / 1e3
    return row


COLUMNS = ["set", "mos", "res", "cap", "temp", "vddpa", "vbias", "slope_db_per_mv", "pout_dbm"] + FIGURES + ["runs", "converged"]


def write_csv(path, rows):
    def cell(value):
        if isinstance(value, bool):
            return "yes" if value else "no"
        return f"{value:.6g}" if isinstance(value, float) else str(value)
    lines = [",".join(COLUMNS)] + [",".join(cell(row[name]) for name in COLUMNS) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_report(path, rows, high=False):
    target = pa_map.target_dbm(high)
    title = f"Gate bias for {target:g} dBm"
    active = "pa_core_hi with pa_network_hi, the low range idle" if high else "pa_core with pa_network, the high range idle"
    lines = [
        title,
        "=" * len(title),
        "",
        f"{active}, into 50 ohm, schematic, 30 fF wire load at each low-range drain and tap and 60 fF at each "
        "high-range one, "
        "vdd and tx_en tied to vddpa, carrier 403.5 MHz at 200 mV peak each side from 50 ohm, gate bias fed "
        "from 1 kohm. At each point a secant search on the bias, of at most six runs, brings the "
        f"output power within {TOLERANCE_DB} dB of {target:g} dBm. The slope is taken between that run and "
        f"the nearest run at least {MIN_SPACING * 1e3:.0f} mV away, and the other figures come from the "
        f"run closest to {target:g} dBm. Each run settles for {SETTLE * 1e9:.0f} ns and is measured over "
        f"{pa_map.PERIODS} carrier periods. Efficiency is the antenna power over the DC power drawn "
        "from vddpa, and vmax is the largest voltage across two terminals of any output device.",
        "",
        "The process set runs every MOS corner of the kit with typical rppd and cap_cmim. The passive "
        "set runs each passive corner alone at tt, 1.2 V and 27 C. The locked set holds the slow and "
        "fast corners of the sign-off at all three temperatures, and the crossing set pairs them with "
        "the opposite passives or supply.",
        "",
    ]
    table = []
    for row in rows:
        table.append((row["set"], row["mos"], row["res"], row["cap"], row["temp"], f"{row['vddpa']:.2f}",
                      f"{row['vbias']:.4f}", f"{row['slope_db_per_mv']:.4f}", f"{row['eff_pct']:.1f}",
                      f"{row['h2_dbc']:.1f}", f"{row['h3_dbc']:.1f}", f"{row['vmax']:.2f}",
                      str(row["runs"]) + ("" if row["converged"] else " (open)")))
    lines += simple_table(["set", "MOS", "rppd", "cap_cmim", "temp (C)", "vddpa (V)", "vbias (V)", "slope (dB/mV)",
                           "eff (%)", "h2 (dBc)", "h3 (dBc)", "vmax (V)", "runs"], table)

    lines += ["", "Extremes", "--------", ""]
    extremes = []
    for name, label, unit in (("vbias", "gate bias", "V"), ("slope_db_per_mv", "slope", "dB/mV"),
                              ("eff_pct", "efficiency", "%"), ("h2_dbc", "second harmonic", "dBc"),
                              ("h3_dbc", "third harmonic", "dBc"), ("vmax", "device voltage", "V")):
        low = min(rows, key=lambda row: row[name])
        high = max(rows, key=lambda row: row[name])
        extremes.append((f"{label} ({unit})", f"{low[name]:.4g}", where(low), f"{high[name]:.4g}", where(high)))
    lines += simple_table(["figure", "lowest", "at", "highest", "at"], extremes)
    open_points = [row for row in rows if not row["converged"]]
    if open_points:
        lines += ["", f"{len(open_points)} points did not reach {target:g} dBm within {TOLERANCE_DB} dB in "
                  f"{MAX_RUNS} runs and are marked open."]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def where(row):
    return f"{row['mos']} {row['res']}/{row['cap']} {row['vddpa']:.2f} V {row['temp']} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", help="folder for scratch decks, logs and waveforms")
    parser.add_argument("csv", help="table of every point to write")
    parser.add_argument("output", help="reStructuredText table to write")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="comma-separated sets to run (process, passive, locked, crossing, tracking)")
    parser.add_argument("--range", choices=["lo", "hi"], default="lo", help="the active range, the other idle")
    args = parser.parse_args(argv)
    high = args.range == "hi"

    folder = pathlib.Path(args.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pa_map.spiceinit(folder)
    selected = points()
    if args.only:
        sets = args.only.split(",")
        selected = [point for point in selected if point[0] in sets or ("tracking" in sets and point in TRACKING)]
        if not selected:
            parser.error(f"no point in {args.only}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        rows = list(pool.map(lambda point: search(point, folder, high), selected))

    write_csv(args.csv, rows)
    write_report(args.output, rows, high)
    runs = sum(row["runs"] for row in rows)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"needed_bias: {len(rows)} points, {runs} runs, {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU minutes")
    missed = [row for row in rows if not row["converged"]]
    for row in missed:
        print(f"needed_bias: {where(row)} ({row['set']}) ended {row['pout_dbm']:.3f} dBm after {row['runs']} runs",
              file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
