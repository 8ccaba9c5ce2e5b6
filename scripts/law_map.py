#!/usr/bin/env python3
"""First-order calibration law over the needed-bias map.

Vhold = G t1 Iref / Ch, with Iref proportional to vbg / 3 + b Vrep - k (vddpa - Vgs,d), where Vrep is
the gate voltage of the converter's replica at the output pair's length. t1 comes from the ring map or from runs
of a resized ring, and Iref, the tap and the replica's gate voltage from DC runs of vi_conv as built at every
map point. The level G, the tap ratio k and the replica share b are fitted for the smallest worst error in dB,
and the resistor lengths that give them are printed."""

import argparse
import csv
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from converter_mismatch import BENCH, MEASURE, MODELS, SPICEINIT  # noqa: E402

HOLD_LEVEL = 0.3
SHEET = 260.0
VBG_SHARE = 1 / 3

DECK = """law point, {process} res_{res} cap_{cap} {supply} V {temp} C
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-15
.include {netlist}
.temp {temp}
""" + BENCH + """
vcap top 0 dc 0 ac 1
xch top 0 cap_cmim w=81.65e-6 l=81.65e-6 m=1

.control
op
echo "iref = $&i(vhold)"
echo "vref = $&v(xdut.vref)"
echo "replica = $&v(xdut.replica)"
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


def resistors(text):
    """rppd resistance in ohm by instance name, from the sheet resistance and the drawn squares."""
    body = text.split(".subckt vi_conv", 1)[-1].split(".ends", 1)[0]
    found = {name: SHEET * float(length) / float(width) for name, width, length in
             re.findall(r"^X(R\d) \S+ \S+ \S+ rppd w=(\S+) l=(\S+)", body, flags=re.MULTILINE)}
    if not {"R1", "R2", "R3", "R4", "R5", "R6"} <= set(found):
        sys.exit("rppd R1 to R6 not all found in build/xschem/vi_conv.spice")
    return found


def built_law(text):
    """Tap ratio k, replica share b and the resistors of vi_conv as drawn."""
    r = resistors(text)
    total = 1 / r["R1"] + 1 / r["R2"] + 1 / r["R3"]
    return r["R6"] / (r["R5"] + r["R6"]), (1 / r["R2"]) / total, r


def lengths(r, level, tap, share):
    """Resistor values (kohm) for the fitted k and b, with R5 + R6, R1 and the reference's conductance kept,
    and Rv for the fitted level."""
    k0 = r["R6"] / (r["R5"] + r["R6"])
    total = r["R5"] + r["R6"]
    conductance = 1 / r["R1"] + 1 / r["R2"] + 1 / r["R3"]
    r5, r6 = total * (1 - tap), total * tap
    rv = (r["R4"] + total * k0 * (1 - k0)) * 16 / level - total * tap * (1 - tap)
    return {"R5": r5, "R6": r6, "R2": 1 / (share * conductance),
            "R3": 1 / ((1 - VBG_SHARE - share) * conductance), "R4": rv}


def converter(scratch, diode):
    text = (ROOT / "build/xschem/vi_conv.spice").read_text()
    if diode is None:
        path = scratch / "vi_conv_built.spice"
        path.write_text(text)
        return path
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
                                hold=HOLD_LEVEL, models=MODELS, netlist=netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=scratch, capture_output=True, text=True)
    (scratch / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {key: float(value) for key, value in MEASURE.findall(result.stdout)}
    if result.returncode != 0 or any(key not in values for key in FIGURES):
        sys.exit(f"{name}: DC run failed, see {scratch / name}.log")
    return values


def drive(term, built, tap, share):
    reference = term["vref"] + (share - built[1]) * term["replica"]
    return reference - tap * term["tap_open"] / built[0]


def errors(terms, built, level, tap, share):
    """Held bias (V) and first-order error (dB) at every point."""
    out = {}
    for point, term in terms.items():
        ratio = drive(term, built, tap, share) / (term["vref"] - term["tap_open"])
        held = level * term["t1"] * term["iref"] * ratio / term["ch"]
        out[point] = (held, (held - term["needed"]) * term["slope"] - term["loss"])
    return out


def fit_level(terms, built, tap, share):
    low, high = 0.0, 100.0
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        worst_a = max(abs(e) for _, e in errors(terms, built, a, tap, share).values())
        worst_b = max(abs(e) for _, e in errors(terms, built, b, tap, share).values())
        low, high = (low, b) if worst_a < worst_b else (a, high)
    return (low + high) / 2


def fit(terms, built, taps, shares):
    best = None
    for tap in taps:
        for share in shares:
            level = fit_level(terms, built, tap, share)
            worst = max(abs(e) for _, e in errors(terms, built, level, tap, share).values())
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
    parser.add_argument("--diode", help="tap diode width,length in um (default: as drawn)")
    parser.add_argument("--tap", help="tap ratio, or start:stop:step to fit (default: as drawn)")
    parser.add_argument("--share", help="replica share b, or start:stop:step to fit (default: as drawn)")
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
    diode = tuple(float(value) for value in args.diode.split(",")) if args.diode else None
    netlist = converter(args.scratch, diode)
    built = built_law(netlist.read_text())
    points = list(needed)
    # the cache is keyed by the converter variant only: clear the scratch folder after make netlists
    cache = args.scratch / f"{netlist.stem}.json"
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

    taps = span(args.tap) if args.tap else [built[0]]
    shares = span(args.share) if args.share else [built[1]]
    worst, level, tap, share = fit(terms, built, taps, shares)
    result = errors(terms, built, level, tap, share)
    tt = terms[("tt", "typ", "typ", 1.2, 27)]
    ratio = drive(tt, built, tap, share) / (tt["vref"] - tt["tap_open"])
    print(f"drawn k = {built[0]:.4f}, b = {built[1]:.4f}, Iref {tt['iref'] * 1e6:.3f} uA at tt")
    print(f"fitted k = {tap:.4f}, b = {share:.4f}, level {level / 16:.4f} of the drawn Iref, worst {worst:.2f} dB, "
          f"at tt: Iref {level / 16 * tt['iref'] * ratio * 1e6:.3f} uA, drive {drive(tt, built, tap, share) * 1e3:.1f} mV, "
          f"replica {tt['replica'] * 1e3:.1f} mV")
    print("  " + ", ".join(f"{name} {value / 1e3:.2f} kohm" for name, value in
                           lengths(built[2], level, tap, share).items()))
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
