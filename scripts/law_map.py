#!/usr/bin/env python3
"""First-order calibration law over the needed-bias map.

Vhold = G t1 Iref / Ch, with Iref proportional to Vref + b Vrep - k (vddpa - Vgs,d), where Vrep is
the gate voltage of a replica at the output pair's length (or b Vrep as the reset level, --into reset). t1 comes from the ring map or from runs of a resized ring,
Iref, the tap and the replica's gate voltage from DC runs of vi_conv at every map point. The level G,
the tap ratio k and the replica share b are fitted for the smallest worst error in dB."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

BUILT_TAP = 0.17
HOLD_LEVEL = 0.3

# the replica copies vbg across an rppd into a diode at the pair's length; the F source stands in
# for the mirror, which is not drawn yet
DECK = """law point, {process} res_{res} cap_{cap} {supply} V {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-15
.include {netlist}
.temp {temp}

vsupply vdd 0 {supply}
vsupplypa vddpa 0 {supply}
vbandgap bandgap 0 0.6
rbandgap bandgap vbg 1k
renable vdd vi_en 10k
vjoin gate amp 0
vhold iout 0 {hold}
xdut vbg vi_en iout amp gate vdd 0 vddpa vi_conv

vcopy bandgap sense 0
xrr sense 0 0 rppd w=1e-6 l={replica_r}e-6 m=1 b=0
frep 0 replica vcopy 1
xrep replica replica 0 0 sg13_lv_nmos w={replica_w}u l=0.13u ng=1 m=1

vcap top 0 dc 0 ac 1
xch top 0 cap_cmim w=81.65e-6 l=81.65e-6 m=1

.control
op
echo "iref = $&i(vhold)"
echo "vref = $&v(xdut.vref)"
echo "replica = $&v(replica)"
echo "vgsd = $&v(xdut.switched)"
echo "tap_top = $&v(xdut.tap_top)"
alter vjoin dc=-1.5
op
echo "tap_open = $&v(xdut.tap)"
ac lin 1 1meg 1meg
let cap = -imag(i(vcap)) / (2 * pi * 1e6)
echo "ch = $&cap"
.endc
.end
"""

SPICEINIT = "set num_threads=1\n" + "".join(
    f"osdi '{OSDI}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))

MEASURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
FIGURES = ("iref", "vref", "replica", "tap_top", "tap_open", "ch")


def read_needed():
    points = {}
    with open(ROOT / "doc/map/needed_bias.csv") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        point = (row["mos"], row["res"], row["cap"], float(row["vddpa"]), int(row["temp"]))
        points[point] = (float(row["vbias"]), float(row["slope_db_per_mv"]) * 1000)
    return points


def read_ring():
    charge = {}
    for line in (ROOT / "doc/map/ring_map.rst").read_text().splitlines():
        cells = line.split()
        if len(cells) == 7 and cells[0] in ("tt", "ss", "ff", "sf", "fs"):
            charge[(cells[0], cells[1], cells[2], float(cells[3]), int(cells[4]))] = (
                float(cells[6]) * 1e-9, float(cells[5]) * 1e-9)
    return charge


def ring_charge(scratch, pulldown, points, jobs):
    """t1 of ring_osc with its pull-downs resized, from the ring map's deck."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import ring_map

    width, length = pulldown
    folder = scratch / f"ring_{width}_{length}"
    cache = folder / "t1.json"
    if cache.exists():
        return {tuple(key): value for key, value in json.loads(cache.read_text())}
    netlists = folder / "build/xschem"
    netlists.mkdir(parents=True, exist_ok=True)
    text, count = re.subn(r"^(XMN\d \S+ \S+ source\d vss sg13_lv_nmos) w=4.0u l=1.0u",
                          rf"\1 w={width}u l={length}u", (ROOT / "build/xschem/ring_osc.spice").read_text(),
                          flags=re.MULTILINE)
    if count != 4:
        sys.exit("ring pull-downs XMN1 to XMN4 not found in build/xschem/ring_osc.spice")
    (netlists / "ring_osc.spice").write_text(text)
    (netlists / "noc_gen.spice").write_text((ROOT / "build/xschem/noc_gen.spice").read_text())
    (folder / ".spiceinit").write_text(ring_map.SPICEINIT)

    def run(point):
        process, res, cap, supply, temp = point
        name = ring_map.name_of(point)
        (folder / f"{name}.sp").write_text(ring_map.DECK.format(
            process=process, res=res, cap=cap, supply=supply, temp=temp, half=supply / 2,
            models=MODELS, root=folder, mismatch="", seed=""))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        values = {key: float(value) for key, value in ring_map.MEASURE.findall(result.stdout)}
        if result.returncode != 0 or set(values) != {"first", "charge"}:
            sys.exit(f"{name}: ring run failed in {folder}")
        return values["charge"], values["first"] / 5

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, points))
    cache.write_text(json.dumps([[list(point), value] for point, value in zip(points, results)]))
    return {point: value for point, value in zip(points, results)}


def converter(scratch, diode):
    text = (ROOT / "build/xschem/vi_conv.spice").read_text()
    width, length = diode
    text, count = re.subn(r"^(XM11 switched switched tap_top vss sg13_lv_nmos) w=\S+ l=\S+",
                          rf"\1 w={width}u l={length}u", text, flags=re.MULTILINE)
    if count != 1:
        sys.exit("tap diode XM11 not found in build/xschem/vi_conv.spice")
    path = scratch / f"vi_conv_{width}_{length}.spice"
    path.write_text(text)
    return path


def run_point(scratch, netlist, args, point):
    process, res, cap, supply, temp = point
    name = f"law_{process}_{res}_{cap}_{supply:.2f}_{temp}".replace("-", "m")
    deck = scratch / f"{name}.sp"
    deck.write_text(DECK.format(process=process, res=res, cap=cap, supply=supply, temp=temp,
                                hold=HOLD_LEVEL, models=MODELS, netlist=netlist,
                                replica_r=args.replica_r, replica_w=args.replica_w))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True, text=True)
    (scratch / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {key: float(value) for key, value in MEASURE.findall(result.stdout)}
    if result.returncode != 0 or any(key not in values for key in FIGURES):
        sys.exit(f"{name}: DC run failed, see {scratch / name}.log")
    return values


def errors(terms, level, tap, share, into):
    """Held bias (V) and first-order error (dB) at every point."""
    out = {}
    for point, term in terms.items():
        reference = term["vref"] + (share * term["replica"] if into == "reference" else 0)
        drive = reference - tap * term["tap_open"] / BUILT_TAP
        built = term["vref"] - term["tap_open"]
        reset = share * term["replica"] if into == "reset" else 0
        held = reset + level * term["t1"] * term["iref"] * drive / built / term["ch"]
        out[point] = (held, (held - term["needed"]) * term["slope"] - term["loss"])
    return out


def fit_level(terms, tap, share, into):
    low, high = 0.0, 100.0
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        worst_a = max(abs(e) for _, e in errors(terms, a, tap, share, into).values())
        worst_b = max(abs(e) for _, e in errors(terms, b, tap, share, into).values())
        low, high = (low, b) if worst_a < worst_b else (a, high)
    return (low + high) / 2


def fit(terms, taps, shares, into):
    best = None
    for tap in taps:
        for share in shares:
            level = fit_level(terms, tap, share, into)
            worst = max(abs(e) for _, e in errors(terms, level, tap, share, into).values())
            if best is None or worst < best[0]:
                best = (worst, level, tap, share)
    return best


def frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + step * index for index in range(count + 1)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scratch", type=Path, help="folder for decks and logs")
    parser.add_argument("--ring", help="ring pull-down width,length in um (default: the ring map as built)")
    parser.add_argument("--diode", default="2,4", help="tap diode width,length in um")
    parser.add_argument("--replica-w", type=float, default=4.0, help="replica width in um (L = 0.13 um)")
    parser.add_argument("--replica-r", type=float, default=400.0,
                        help="length in um of the 1 um rppd that sets the replica current from vbg")
    parser.add_argument("--tap", default="0.17", help="tap ratio, or start:stop:step to fit")
    parser.add_argument("--share", default="0", help="replica share b, or start:stop:step to fit")
    parser.add_argument("--into", choices=("reset", "reference"), default="reference",
                        help="where the replica's gate voltage enters: the reset level or the converter's reference")
    parser.add_argument("--loss", default="",
                        help="extracted core's loss in dB by MOS corner, for example ss=0.6,ff=0.05")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--csv", type=Path, help="held bias and error at every point")
    args = parser.parse_args()

    if not (ROOT / "build/xschem/vi_conv.spice").exists():
        sys.exit("build/xschem/vi_conv.spice is missing, run make netlists first")
    args.scratch = args.scratch.resolve()
    args.scratch.mkdir(parents=True, exist_ok=True)
    (args.scratch / ".spiceinit").write_text(SPICEINIT)

    needed = read_needed()
    if args.ring:
        pulldown = tuple(float(value) for value in args.ring.split(","))
        charge = ring_charge(args.scratch, pulldown, list(needed), args.jobs)
    else:
        charge = read_ring()
    missing = [point for point in needed if point not in charge]
    if missing:
        sys.exit(f"ring map lacks {missing}")
    diode = tuple(float(value) for value in args.diode.split(","))
    netlist = converter(args.scratch, diode)
    points = list(needed)
    # the cache is keyed by the converter variant only: clear the scratch folder after make netlists
    cache = args.scratch / f"{netlist.stem}_{args.replica_w}_{args.replica_r}.json"
    if cache.exists():
        runs = json.loads(cache.read_text())
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda point: run_point(args.scratch, netlist, args, point), points))
        cache.write_text(json.dumps(runs))

    loss = dict(item.split("=") for item in args.loss.split(",") if item)
    terms = {}
    for point, values in zip(points, runs):
        values["loss"] = float(loss.get(point[0], 0))
        values["t1"], values["tring"] = charge[point]
        values["needed"], values["slope"] = needed[point]
        terms[point] = values

    def span(text):
        parts = [float(value) for value in text.split(":")]
        return parts if len(parts) == 1 else frange(*parts)

    worst, level, tap, share = fit(terms, span(args.tap), span(args.share), args.into)
    result = errors(terms, level, tap, share, args.into)
    tt = terms[("tt", "typ", "typ", 1.2, 27)]
    drive = tt["vref"] + (share * tt["replica"] if args.into == "reference" else 0) - tap * tt["tap_open"] / BUILT_TAP
    fitted = level / 16 * tt["iref"] * drive / (tt["vref"] - tt["tap_open"])
    print(f"diode {diode[0]}/{diode[1]} um, k = {tap:.3f}, b = {share:.3f}, worst {worst:.2f} dB, "
          f"at tt: Iref {tt['iref'] * 1e6:.3f} uA at k = {BUILT_TAP}, {fitted * 1e6:.2f} uA fitted, "
          f"drive {drive * 1e3:.1f} mV, replica {tt['replica'] * 1e3:.1f} mV")
    ranked = sorted(result.items(), key=lambda item: item[1][1])
    for point, (held, error) in ranked[:4] + ranked[-4:]:
        print(f"  {point}: needed {terms[point]['needed'] * 1e3:.1f} mV, held {held * 1e3:.1f} mV, "
              f"{error:+.2f} dB")
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["process", "res", "cap", "vddpa", "temp", "needed_mv", "held_mv", "error_db",
                             "replica_mv", "iref_ua", "t1_ns"])
            for point, (held, error) in result.items():
                term = terms[point]
                writer.writerow([*point, f"{term['needed'] * 1e3:.1f}", f"{held * 1e3:.1f}", f"{error:+.2f}",
                                 f"{term['replica'] * 1e3:.1f}", f"{term['iref'] * 1e6:.3f}",
                                 f"{term['t1'] * 1e9:.2f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
