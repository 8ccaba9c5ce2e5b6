#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from regcpa.rst import simple_table

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 85)

# the supply ramps from zero because the operating point at ss and -20 C does not converge
DECK = """ring period, {process} {supply} V {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.include {stdcell}
.include {root}/build/xschem/ring_osc.spice
.include {root}/build/xschem/noc_gen.spice
.option method=gear reltol=1e-4
.temp {temp}

vdd vdd 0 pwl(0 0 10n {supply})
vstart start 0 pwl(0 0 30n 0 30.2n {supply})
xdrive en start vdd 0 sg13g2_buf_1
xring en out vdd 0 ring_osc
xclock q out vdd 0 sg13g2_buf_1
xnoc out 0 phi1 phi1b phi2 phi2b vdd 0 noc_gen

.tran 0.1n 1u
.measure tran span trig v(out) val={half} rise=3 targ v(out) val={half} rise=8
.end
"""

SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))

MEASURE = re.compile(r"^(span)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run_point(scratch, process, supply, temp):
    name = f"ring_{process}_{supply:.2f}_{temp}".replace("-", "m")
    deck = scratch / f"{name}.sp"
    deck.write_text(DECK.format(process=process, supply=supply, temp=temp,
                                passive=PASSIVES[process], half=supply / 2,
                                models=MODELS, stdcell=STDCELL, root=ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch,
                            capture_output=True, text=True)
    (scratch / f"{name}.log").write_text(result.stdout + result.stderr)
    values = dict((key, float(value)) for key, value in MEASURE.findall(result.stdout))
    if result.returncode != 0 or "span" not in values:
        return None
    return values["span"] / 5


def table(periods):
    header = ("Process", "Res, cap", "Supply (V)") + tuple(f"{t} C" for t in TEMPERATURES)
    rows = []
    for process in PASSIVES:
        for supply in SUPPLIES:
            cells = []
            for temp in TEMPERATURES:
                period = periods[(process, supply, temp)]
                cells.append("failed" if period is None else f"{period * 1e9:.1f}")
            rows.append((process, f"res_{PASSIVES[process]}, cap_{PASSIVES[process]}",
                         f"{supply:.2f}", *cells))
    lines = ["Ring period Tring (ns), schematic", "", *simple_table(header, rows)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="ring_osc period against process, supply and temperature")
    parser.add_argument("scratch", type=Path, help="folder for decks and logs")
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    args = parser.parse_args()

    netlist = ROOT / "build/xschem/ring_osc.spice"
    if not netlist.exists():
        sys.exit(f"{netlist} is missing, run make netlists first")
    args.scratch.mkdir(parents=True, exist_ok=True)
    (args.scratch / ".spiceinit").write_text(SPICEINIT)

    points = [(p, s, t) for p in PASSIVES for s in SUPPLIES for t in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda point: run_point(args.scratch.resolve(), *point), points)
        periods = dict(zip(points, results))

    args.output.write_text(table(periods))
    failed = [point for point, period in periods.items() if period is None]
    for point in failed:
        print(f"no period at {point[0]} {point[1]} V {point[2]} C", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
