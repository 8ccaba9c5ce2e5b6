#!/usr/bin/env python3
"""Ring period and charge time t1 of ring_osc with noc_gen over process, supply, temperature and passives."""

import argparse
import csv
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from regcpa.rst import simple_table

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 85)


def points():
    """(process, res, cap, supply, temp): the MOS grid with typical passives, each passive corner
    alone, the locked corners at every temperature, and the crossings."""
    grid = [(p, "typ", "typ", s, t) for p in PROCESSES for s in SUPPLIES for t in TEMPERATURES]
    grid += [("tt", res, "typ", 1.2, 27) for res in ("bcs", "wcs")]
    grid += [("tt", "typ", cap, 1.2, 27) for cap in ("bcs", "wcs")]
    grid += [("ss", "wcs", "wcs", 1.08, t) for t in TEMPERATURES]
    grid += [("ff", "bcs", "bcs", 1.32, t) for t in TEMPERATURES]
    grid += [("ss", "bcs", "bcs", 1.08, -20), ("ff", "wcs", "wcs", 1.32, 85),
             ("ss", "wcs", "wcs", 1.32, -20), ("ff", "bcs", "bcs", 1.08, 85)]
    return list(dict.fromkeys(grid))


# the supply ramps from zero because the operating point at ss and -20 C does not converge
DECK = """ring charge time, {process} res_{res} cap_{cap} {supply} V {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}{mismatch}
.lib {models}/cornerRES.lib res_{res}{mismatch}
.lib {models}/cornerCAP.lib cap_{cap}{mismatch}
{seed}.include {root}/build/xschem/ring_osc.spice
.include {root}/build/xschem/noc_gen.spice
.option method=gear reltol=1e-4
.temp {temp}

vdd vdd 0 pwl(0 0 10n {supply})
vstart start 0 pwl(0 0 30n 0 30.2n {supply})
xring start clk vdd 0 ring_osc
xnoc clk start phi1 phi1b phi2 phi2b vdd 0 noc_gen
cclk clk 0 10f
cphi1 phi1 0 20f

.tran 0.05n 0.8u 0 0.1n
.measure tran first trig v(clk) val={half} rise=3 targ v(clk) val={half} rise=8
.measure tran charge trig v(phi1) val={half} rise=6 targ v(phi1) val={half} fall=6
.end
"""

SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc"))

MEASURE = re.compile(r"^(first|charge)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def name_of(point):
    process, res, cap, supply, temp = point
    return f"ring_{process}_{res}_{cap}_{supply:.2f}_{temp}".replace("-", "m")


def run_point(scratch, point, seed=None):
    process, res, cap, supply, temp = point
    name = name_of(point) if seed is None else f"{name_of(point)}_seed{seed}"
    deck = scratch / f"{name}.sp"
    deck.write_text(DECK.format(process=process, res=res, cap=cap, supply=supply, temp=temp,
                                half=supply / 2, models=MODELS, root=ROOT,
                                mismatch="" if seed is None else "_mismatch",
                                seed="" if seed is None else f".option seed={seed}\n"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True, text=True)
    (scratch / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {key: float(value) for key, value in MEASURE.findall(result.stdout)}
    if result.returncode != 0 or set(values) != {"first", "charge"}:
        return None
    return values["first"] / 5, values["charge"]


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "res", "cap", "vddpa", "temp", "tring_ns", "t1_ns"])
        for point, value in results.items():
            cells = ["", ""] if value is None else [f"{value[0] * 1e9:.3f}", f"{value[1] * 1e9:.3f}"]
            writer.writerow([*point[:3], f"{point[3]:.2f}", point[4], *cells])


def table(results):
    header = ("Process", "Res", "Cap", "vddpa (V)", "Temp (C)", "Tring (ns)", "t1 (ns)")
    rows = []
    for point, value in results.items():
        cells = ("failed", "failed") if value is None else (f"{value[0] * 1e9:.1f}", f"{value[1] * 1e9:.2f}")
        rows.append((*point[:3], f"{point[3]:.2f}", str(point[4]), *cells))
    lines = ["Ring period and charge time", "===========================", "",
             "ring_osc and noc_gen, schematic, charge_en held high. t1 is the width of a phi1 pulse at half "
             "the supply, the time for which Iref charges Ch in each ring period.", "",
             *simple_table(header, rows)]
    return "\n".join(lines) + "\n"


def mismatch(args):
    point = ("tt", "typ", "typ", 1.2, 27)
    seeds = range(1, args.samples + 1)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run_point(args.scratch.resolve(), point, seed), seeds))
    if any(value is None for value in results):
        print("a mismatch sample gave no charge time", file=sys.stderr)
        return 1
    charge = [value[1] * 1e9 for value in results]
    period = [value[0] * 1e9 for value in results]
    rows = [(str(seed), f"{p:.3f}", f"{c:.3f}") for seed, p, c in zip(seeds, period, charge)]
    rows.append(("mean", f"{statistics.mean(period):.3f}", f"{statistics.mean(charge):.3f}"))
    rows.append(("sigma (%)", f"{100 * statistics.stdev(period) / statistics.mean(period):.2f}",
                 f"{100 * statistics.stdev(charge) / statistics.mean(charge):.2f}"))
    lines = ["Ring mismatch, tt, 1.2 V, 27 C", "", *simple_table(("Seed", "Tring (ns)", "t1 (ns)"), rows)]
    args.output.write_text("\n".join(lines) + "\n")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scratch", type=Path, help="folder for decks and logs")
    parser.add_argument("output", type=Path, help="reStructuredText table to write, with a CSV beside it")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples at tt, 1.2 V, 27 C (seeds 1 to N) in place of the map")
    args = parser.parse_args()

    for cell in ("ring_osc", "noc_gen"):
        if not (ROOT / f"build/xschem/{cell}.spice").exists():
            sys.exit(f"build/xschem/{cell}.spice is missing, run make netlists first")
    args.scratch.mkdir(parents=True, exist_ok=True)
    (args.scratch / ".spiceinit").write_text(SPICEINIT)

    if args.samples:
        return mismatch(args)

    grid = points()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(grid, pool.map(lambda point: run_point(args.scratch.resolve(), point), grid)))

    args.output.write_text(table(results))
    write_csv(args.output.with_suffix(".csv"), results)
    failed = [point for point, value in results.items() if value is None]
    for point in failed:
        print(f"no charge time at {name_of(point)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
