#!/usr/bin/env python3
"""Held bias of the whole calibration (carrier off) at every map point, against the bias that gives -12 dBm."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

from regcpa.rst import simple_table

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring_map import points, name_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("pa_driver", "pa_core", "ring_osc", "noc_gen", "integrator", "opamp", "vi_conv")

# the cal bench of signoff/regcpa.toml, run by signoff sim at corners of this map's own
HEADER = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a design map of the calibration, not a sign-off"

[spice]
options = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-15"

[library]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "cal"
deck = "benches/cal.sp"
"""

LINE = re.compile(r"^cal (\S+): (.*)$", re.MULTILINE)


def config(grid):
    text = [HEADER]
    text += [f'[[cell]]\nname = "{cell}"\n' for cell in CELLS]
    for point in grid:
        process, res, cap, supply, temp = point
        text.append(f'[[corner]]\nname = "{name_of(point)}"\nprocess = "{process}"\nvdd = {supply}\n'
                    f'temp = {temp}\nres = "{res}"\ncap = "{cap}"\nhbt = "typ"\n')
    text.append('[[spec]]\nname = "held"\nfigure = "cal.vhold_v"\nmin = 0\nunit = "V"\n')
    return "\n".join(text)


def needed(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            point = (row["mos"], row["res"], row["cap"], round(float(row["vddpa"]), 2), int(float(row["temp"])))
            table[point] = (float(row["vbias"]), float(row["slope_db_per_mv"]))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scratch", type=Path, help="folder for the configuration and signoff's runs")
    parser.add_argument("output", type=Path, help="reStructuredText table to write, with a CSV beside it")
    parser.add_argument("--needed", type=Path, default=ROOT / "doc/map/needed_bias.csv")
    parser.add_argument("--only", default="", help="comma-separated point names, for a quick look")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    need = needed(args.needed)
    grid = [point for point in points() if point in need]
    if args.only:
        wanted = set(args.only.split(","))
        grid = [point for point in grid if name_of(point) in wanted]
    if not grid:
        sys.exit("no map point chosen")
    args.scratch.mkdir(parents=True, exist_ok=True)
    toml = args.scratch / "cal_map.toml"
    toml.write_text(config(grid))
    names = ",".join(name_of(point) for point in grid)
    result = subprocess.run(["signoff", "sim", "-j", str(args.jobs), "--out", str(args.scratch / "runs"),
                             "--samples", "0", str(toml), "cal", "--corner", names],
                            cwd=ROOT, capture_output=True, text=True)
    (args.scratch / "signoff.log").write_text(result.stdout + result.stderr)

    printed = {}
    for corner, figures in LINE.findall(result.stdout):
        values = dict(item.split("=") for item in figures.split(", "))
        printed[corner] = {key: float(value) for key, value in values.items()}

    rows, lines, failed = [], [], []
    for point in grid:
        bias, slope = need[point]
        figures = printed.get(name_of(point), {})
        held = figures.get("vhold_v")
        if held is None or figures.get("done_v", 0) < point[3] / 2:
            failed.append(point)
            held = None
        error = None if held is None else (held - bias) * 1e3 * slope
        tring = figures.get("tring_ns")
        rows.append((*point[:3], f"{point[3]:.2f}", str(point[4]), f"{bias * 1e3:.1f}",
                     "failed" if held is None else f"{held * 1e3:.1f}", "" if error is None else f"{error:+.2f}",
                     "" if tring is None else f"{tring:.1f}"))
        lines.append([*point[:3], f"{point[3]:.2f}", point[4], f"{bias:.5f}", f"{slope:.5f}",
                      "" if held is None else f"{held:.5f}", "" if error is None else f"{error:.3f}",
                      "" if tring is None else f"{tring:.2f}"])
    with open(args.output.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "res", "cap", "vddpa", "temp", "needed_v", "slope_db_per_mv", "held_v",
                         "error_db", "tring_ns"])
        writer.writerows(lines)
    header = ("Process", "Res", "Cap", "vddpa (V)", "Temp (C)", "Needed (mV)", "Held (mV)", "Error (dB)", "Tring (ns)")
    text = ["Held bias against the needed bias", "=================================", "",
            "The whole circuit calibrates with the carrier off (cal bench, schematic, the tx bench's timeline) and "
            "the held bias is read at 3.39 us. The needed bias and its slope come from the needed-bias map. The "
            "error is their difference times the slope, the first-order distance of the output power from -12 dBm.",
            "", *simple_table(header, rows)]
    args.output.write_text("\n".join(text) + "\n")
    for point in failed:
        print(f"no held bias at {name_of(point)}", file=sys.stderr)
    return 1 if failed or result.returncode != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
