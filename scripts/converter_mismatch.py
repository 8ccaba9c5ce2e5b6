#!/usr/bin/env python3
import argparse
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

SUPPLY = 1.2
HOLD_LEVEL = 0.3

# vi_conv from the bench bandgap with the follower's gate joined to the opamp, its output held at {hold}
BENCH = """
vsupply vdd 0 {supply}
vsupplypa vddpa 0 {supply}
vbandgap bandgap 0 0.6
rbandgap bandgap vbg 1k
renable vdd vi_en 10k
vjoin gate amp 0
vhold iout 0 {hold}

xdut vbg vi_en iout amp gate vdd 0 vddpa vi_conv
"""

# the second operating point pulls the follower's gate 1.5 V below the opamp output,
# so no current reaches the tap and it rests at the open divider's voltage
DECK = """converter mismatch, tt {supply} V 27 C, seed {seed}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.option seed={seed}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-15
.include {root}/build/xschem/vi_conv.spice
.temp 27
""" + BENCH + """
.control
save v(xdut.vref) v(xdut.feedback) v(xdut.tap) v(xdut.replica) i(vhold)
op
let iref_ua = i(vhold) * 1e6
let vref_mv = v(xdut.vref) * 1000
let offset_mv = (v(xdut.feedback) - v(xdut.vref)) * 1000
echo "iref_ua = $&iref_ua"
echo "vref_mv = $&vref_mv"
echo "offset_mv = $&offset_mv"
let replica_mv = v(xdut.replica) * 1000
echo "replica_mv = $&replica_mv"

alter vjoin dc=-1.5
op
let tap_mv = v(xdut.tap) * 1000
echo "tap_mv = $&tap_mv"
.endc
.end
"""

SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))

FIGURES = ("iref_ua", "vref_mv", "tap_mv", "offset_mv", "replica_mv")
MEASURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def run_sample(scratch, seed):
    deck = scratch / f"seed{seed}.sp"
    deck.write_text(DECK.format(seed=seed, supply=SUPPLY, hold=HOLD_LEVEL, models=MODELS, root=ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True, text=True)
    (scratch / f"seed{seed}.log").write_text(result.stdout + result.stderr)
    values = {key: float(value) for key, value in MEASURE.findall(result.stdout)}
    if result.returncode != 0 or any(name not in values for name in FIGURES):
        return None
    values["drive_mv"] = values["vref_mv"] - values["tap_mv"]
    return values


def table(samples):
    seeds = list(samples)
    header = ("Seed", "Iref (uA)", "Vref (mV)", "Tap (mV)", "Drive (mV)", "Vgs,r (mV)", "Offset (mV)")
    columns = ("iref_ua", "vref_mv", "tap_mv", "drive_mv", "replica_mv", "offset_mv")
    formats = ("{:.4f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.3f}")
    rows = [(seed, *(form.format(values[name]) for name, form in zip(columns, formats)))
            for seed, values in samples.items()]

    mean = [statistics.mean(values[name] for values in samples.values()) for name in columns]
    sigma = [statistics.stdev(values[name] for values in samples.values()) for name in columns]
    rows.append(("mean", *(form.format(value) for value, form in zip(mean, formats))))
    rows.append(("sigma", *(form.format(value) for value, form in zip(sigma, formats))))
    rows.append(("sigma (%)", *(f"{100 * s / abs(m):.3f}" for s, m in zip(sigma[:-1], mean[:-1])), ""))

    title = f"vi_conv mismatch at tt, {SUPPLY} V, 27 C, schematic, seeds {seeds[0]} to {seeds[-1]}"
    note = (f"Iref flows into {HOLD_LEVEL} V. The tap is the open tap divider's voltage, the drive is Vref less the tap, "
            "and the offset is the opamp's, from feedback to vref in the loop.")
    return "\n".join([title, "", *simple_table(header, rows), "", note]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="vi_conv output current over fixed-seed mismatch samples at tt")
    parser.add_argument("scratch", type=Path, nargs="?", default=ROOT / "build/converter_mismatch",
                        help="folder for decks and logs")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "build/converter_mismatch.rst",
                        help="reStructuredText table to write")
    parser.add_argument("--samples", type=int, default=10, help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    seeds = range(1, args.samples + 1)

    netlist = ROOT / "build/xschem/vi_conv.spice"
    if not netlist.exists():
        sys.exit(f"{netlist} is missing, run make netlists first")
    scratch = args.scratch.resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / ".spiceinit").write_text(SPICEINIT)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        samples = dict(zip(seeds, pool.map(lambda seed: run_sample(scratch, seed), seeds)))

    failed = [seed for seed, values in samples.items() if values is None]
    for seed in failed:
        print(f"seed {seed} gave no result, see {scratch / f'seed{seed}.log'}", file=sys.stderr)
    if failed:
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(table(samples))
    print(args.output.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
