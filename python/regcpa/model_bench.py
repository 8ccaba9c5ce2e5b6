"""Model bench: block runs at one corner, the model's parameters, one calibration of the model, and the
whole circuit's tx run for comparison, in the low range or the high range."""

import argparse
import inspect
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model_fit, post
from .wrdata import MeasureError, read

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 85)
BIASES = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
SIDE_BIASES = (0.2, 0.3, 0.4, 0.5)
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|failed!|simulation\(s\) aborted|Timestep too small|"
                           r"no such vector|Unable to open|undefined parameter|^Too (few|many) parameters", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# range_hi's level, the core and network that drive ant with their wire loads, the whole circuit's bench, and the
# range that stands idle in the core deck
RANGES = {
    "lo": {"range_hi": "0", "core": "pa_core", "network": "pa_network", "wire": "30f", "bench": "tx", "idle": "hi"},
    "hi": {"range_hi": "vdd", "core": "pa_core_hi", "network": "pa_network_hi", "wire": "60f", "bench": "tx_hi", "idle": "lo"},
}
# ngspice processes of one run at once, the whole circuit's deck among them; signoff counts the run as one core
SIMULATIONS = 2
SLOTS = threading.BoundedSemaphore(SIMULATIONS)


class BenchError(Exception):
    """A simulation, a fit or a parse failed."""


# decks; every one starts from the corner's header and the cells that signoff gives

RING = """model bench: ring with its non-overlap clocks, loaded as in the calibration
.include {header}
.include {netlist}
.param supply={vdd}
vdd vdd 0 pwl(0 0 10n {{supply}})
vstart start 0 pwl(0 0 30n 0 30.2n {{supply}})
riin iin 0 40k
xring start clk vdd 0 ring_osc
xnoc clk start phi1 phi1b phi2 phi2b vdd 0 noc_gen
xint iin phi1 phi1b phi2 phi2b vdd 0 vhold vdd 0 integrator
xseqin clk_buf clk vdd 0 sg13g2_buf_1
xcwire_clk clk 0 cparasitic c=10f
xcwire_phi1 phi1 0 cparasitic c=10f
xcwire_phi1b phi1b 0 cparasitic c=10f
xcwire_phi2 phi2 0 cparasitic c=10f
xcwire_phi2b phi2b 0 cparasitic c=10f
.save v(clk) v(phi1)
.control
* the ring needs four periods to settle from its start, so the fifth is measured; each run lasts six and a half
* of the longest period yet, and the first assumes {longest} ns
let longest = {longest}e-9
foreach tempc {temperatures}
  foreach volts {supplies}
    alterparam supply=$volts
    reset
    option temp=$tempc
    let stop = 40e-9 + 6.5 * longest
    tran 0.05n $&stop 0 0.5n
    let half = $volts / 2
    meas tran rest find v(clk) at=25n
    meas tran cycle when v(clk)=half rise=5
    meas tran high trig v(clk) val=half rise=5 targ v(clk) val=half fall=5
    meas tran low trig v(clk) val=half fall=5 targ v(clk) val=half rise=6
    meas tran t1 trig v(phi1) val=half td=$&cycle rise=1 targ v(phi1) val=half td=$&cycle fall=1
    echo "ring point $volts $tempc $&rest $&high $&low $&t1"
    let longest = (longest + high + low + abs(longest - high - low)) / 2
  end
end
.endc
.end
"""

# the hold switch's gate is bootstrapped only after a reset, so the charge path's headroom is taken from a transient:
# reset, then the held voltage ramped with phi1 on. The ramp lasts about as long as the slowest count (1.9 us at ss),
# because the bootstrapped gate leaks back toward vdd at 85 C and a 4 us ramp put the cliff at ff 100 mV lower.
CONVERTER = """model bench: converter output current into a fixed voltage, and through the charge path into a held voltage
.include {header}
.include {netlist}
.param supply={vdd}
vdd vdd 0 {{supply}}
vbandgap bandgap 0 0.6
rbandgap bandgap vbg 1k
xconv vbg vdd iref amp amp vdd 0 vdd vi_conv
vout iref 0 0.2
vbandgap2 bandgap2 0 0.6
rbandgap2 bandgap2 vbg2 1k
xsource vbg2 vdd charge charge_amp charge_amp vdd 0 vdd vi_conv
vcharge charge path 0
vrst int_rst 0 pwl(0 {{supply}} {reset}n {{supply}} {reset_end}n 0)
xswitch path vdd 0 0 vdd int_rst 0 held vdd 0 integrator
vheld held 0 pwl(0 {low} {ramp}n {low} {ramp_end}n {{supply}})
.save v(held) i(vcharge) i(vout) v(xconv.feedback) v(xconv.tap_top)
.control
foreach tempc {temperatures}
  foreach volts {supplies}
    alterparam supply=$volts
    reset
    option temp=$tempc
    op
    let current = 1e6 * i(vout)
    let reference = v(xconv.feedback)
    let drop = $volts - v(xconv.tap_top)
    echo "converter point $volts $tempc $&current $&reference $&drop"
    tran 1n {ramp_end}n 0 5n
    let charge = 1e6 * i(vcharge)
    wrdata charge_{{$volts}}_{{$tempc}}.dat v(held) charge
  end
end
.endc
.end
"""
CHARGE_LOW = 0.2
CHARGE_RAMP_NS = (300.0, 2300.0)

# the sequencer's timeline with an ideal clock: reset for two periods, sixteen charge pulses, hold one period later;
# both cores load vhold in either range, the one that range_hi deselects idle
INTEGRATOR = """model bench: sixteen charge pulses into the hold capacitor, both cores as its load
.include {header}
.include {netlist}
.param supply={vdd} high=30n period=60n start=100n edge=0.1n
vdd vdd 0 {{supply}}
vbandgap bandgap 0 0.6
rbandgap bandgap vbg 1k
vclk clk 0 pulse(0 {{supply}} {{start}} {{edge}} {{edge}} {{high}} {{period}})
vrst int_rst 0 pwl(0 {{supply}} {{start+2*period}} {{supply}} {{start+2*period+edge}} 0)
vcharge charge_en 0 pwl(0 0 {{start+2*period+high}} 0 {{start+2*period+high+edge}} {{supply}} {{start+18*period+high}} {{supply}} {{start+18*period+high+edge}} 0)
vhold hold 0 pwl(0 0 {{start+19*period}} 0 {{start+19*period+edge}} {{supply}})
xconv vbg vdd iref amp amp vdd 0 vdd vi_conv
xnoc clk charge_en phi1 phi1b phi2 phi2b vdd 0 noc_gen
xint iref phi1 phi1b phi2 phi2b int_rst hold vhold vdd 0 integrator
rinp rfinp 0 50
rinn rfinn 0 50
xcore rfinp rfinn vhold drainp drainn tapp tapn vdd {range_hi} vdd 0 pa_core
xcore_hi rfinp rfinn vhold drainp_hi drainn_hi tapp_hi tapn_hi vdd {range_hi} vdd 0 pa_core_hi
rdrainp drainp vdd 100
rdrainn drainn vdd 100
rtapp tapp 0 1k
rtapn tapn 0 1k
rdrainp_hi drainp_hi vdd 10
rdrainn_hi drainn_hi vdd 10
rtapp_hi tapp_hi 0 1k
rtapn_hi tapn_hi 0 1k
xcwire_vhold vhold 0 cparasitic c=20f
xcwire_iref iref 0 cparasitic c=10f
xcwire_phi1 phi1 0 cparasitic c=10f
xcwire_phi1b phi1b 0 cparasitic c=10f
xcwire_phi2 phi2 0 cparasitic c=10f
xcwire_phi2b phi2b 0 cparasitic c=10f
.save v(vhold) v(phi1)
.control
{runs}
.endc
.end
"""

INTEGRATOR_RUN = """alterparam high={high}n
alterparam period={period}n
reset
tran 0.1n {stop}n 0 0.5n
meas tran t1 trig v(phi1) val={half} rise=8 targ v(phi1) val={half} fall=8
meas tran before find v(vhold) at={before}n
meas tran after find v(vhold) at={after}n
wrdata integrator_{index}.dat v(vhold) v(phi1)
echo "integrator run {index} $&t1 $&before $&after"
"""

# from the operating point, so the drivers' self-bias has settled as in the tx bench; the other range stands idle on
# ant, which took 0.25 dB off the low range at tt and 0.22 V of bias
CORE = """model bench: {core} and {network} into 50 ohm at fixed gate biases{beside}
.include {header}
.include {netlist}
.include {root}/spice/{network}.spice
.param supply={vdd} bias=0.3
vsupply vdd 0 {{supply}}
vsupplypa vddpa 0 {{supply}}
vbias bias 0 {{bias}}
rbias bias vbias 1k
chold vbias 0 10p
vcarrierp carrierp 0 sin(0 0.2 403.5meg {carrier}n 0 0)
vcarriern carriern 0 sin(0 0.2 403.5meg {carrier}n 0 180)
rcarrierp carrierp rfinp 50
rcarriern carriern rfinn 50
xcore rfinp rfinn vbias drainp drainn tapp tapn vdd {range_hi} vdd 0 {core}
xnetwork drainp drainn tapp tapn ant vddpa 0 {network}
rantenna ant 0 50
xcwire_drainp drainp 0 cparasitic c={wire}
xcwire_drainn drainn 0 cparasitic c={wire}
xcwire_tapp tapp 0 cparasitic c={wire}
xcwire_tapn tapn 0 cparasitic c={wire}
{idle}.save v(ant) v(vddpa) i(vsupplypa)
.control
{points}
.endc
.end
"""

# the other range on the same antenna, its core deselected by range_hi
CORE_IDLE = """.include {root}/spice/{network}.spice
xidle rfinp rfinn vbias idle_drainp idle_drainn idle_tapp idle_tapn vdd {range_hi} vdd 0 {core}
xidle_network idle_drainp idle_drainn idle_tapp idle_tapn ant vddpa 0 {network}
xcwire_idle_drainp idle_drainp 0 cparasitic c={wire}
xcwire_idle_drainn idle_drainn 0 cparasitic c={wire}
xcwire_idle_tapp idle_tapp 0 cparasitic c={wire}
xcwire_idle_tapn idle_tapn 0 cparasitic c={wire}
"""

# every point runs at reltol 1e-3; the carrier's ring-up runs at the steps that the truncation error allows, and
# the last 25 ns before the window and the window itself at steps of up to 25 ps, since 50 ps there moved the output
# by 0.05 dB (Real-number model, Model bench, gives the runs and their figures)
# a resume after the end would start the run again, so the one resume checks the last time point first
CORE_POINT = """alterparam supply={vddpa}
alterparam bias={bias}
reset
option temp={temp}
option reltol=1e-3
set nostepsizelimit
stop when time > {fine}n
tran 25p {stop}n
unset nostepsizelimit
delete all
if time[length(time) - 1] < {stop}n
  resume
end
wrdata core_{index}.dat v(ant) v(vddpa) i(vsupplypa)
echo "core point {index}"
"""

CORE_CARRIER = 5e-9
CORE_PERIODS = 16
CORE_FINE_LEAD = 25e-9


def post_step(range_name):
    bench = RANGES[range_name]["bench"]
    step = getattr(post, bench, None)
    if step is None:
        raise BenchError(f"post has no step for the {bench} bench")
    return step


def core_window(range_name="lo"):
    """Start of the core deck's spectrum window, as long after its carrier starts as in the whole circuit's post step."""
    step = post_step(range_name)
    defaults = inspect.signature(step).parameters
    try:
        delay = defaults["window_start"].default - defaults["carrier_start"].default
    except (KeyError, TypeError):
        raise BenchError(f"post.{step.__name__} no longer gives its carrier start and window start as defaults") from None
    if not 0 < delay < 1e-6:
        raise BenchError(f"post.{step.__name__} puts its window {delay * 1e9:g} ns after the carrier starts")
    return CORE_CARRIER + delay


def ngspice(folder, name, deck, log):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with SLOTS:
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log.append((name, time.monotonic() - started))
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    errors = NGSPICE_ERROR.findall(text)
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}); see {folder / name}.log")
    return text


def lines(text, prefix, count, width):
    """The numbers after prefix on each line that begins with it; exactly count lines of width numbers."""
    rows = []
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            words = line[len(prefix):].split()
            if len(words) != width or not all(re.fullmatch(NUMBER, word) for word in words):
                raise BenchError(f"garbled line: {line.strip()[:80]}")
            rows.append([float(word) for word in words])
    if len(rows) != count:
        raise BenchError(f"{len(rows)} '{prefix}' lines, expected {count}")
    return rows


def spice_list(values, unit=""):
    return " ".join(f"{value:g}{unit}" for value in values)


def ring_points(folder, files, corner, log):
    deck = RING.format(vdd=corner["vdd"], longest=100, supplies=spice_list(SUPPLIES), temperatures=spice_list(TEMPERATURES), **files)
    rows = lines(ngspice(folder, "ring", deck, log), "ring point", len(SUPPLIES) * len(TEMPERATURES), 6)
    for volts, temp, rest, *times in rows:
        if min(times) <= 0:
            raise BenchError(f"the ring gave no steady period at {volts} V, {temp} C")
        if rest < 0.9 * volts:
            raise BenchError(f"the stopped ring's clock rests at {rest:.3f} V at {volts} V, {temp} C, not high")
    return [(volts, temp, high * 1e9, low * 1e9, t1 * 1e9) for volts, temp, rest, high, low, t1 in rows]


def converter_points(folder, files, corner, log):
    deck = CONVERTER.format(vdd=corner["vdd"], supplies=spice_list(SUPPLIES), temperatures=spice_list(TEMPERATURES),
                            low=CHARGE_LOW, reset=CHARGE_RAMP_NS[0] - 100, reset_end=CHARGE_RAMP_NS[0] - 99.9,
                            ramp=CHARGE_RAMP_NS[0], ramp_end=CHARGE_RAMP_NS[1], **files)
    for old in folder.glob("charge_*.dat"):
        old.unlink()
    rows = lines(ngspice(folder, "converter", deck, log), "converter point", len(SUPPLIES) * len(TEMPERATURES), 5)
    cliffs = []
    for supply, temp, *_ in rows:
        path = folder / f"charge_{supply:g}_{temp:g}.dat"
        try:
            waves = read(path, ["held", "charge"])
        except MeasureError as error:
            raise BenchError(str(error)) from None
        time, held = waves["held"]
        ramp = time > CHARGE_RAMP_NS[0] * 1e-9
        voltage = model_fit.cliff(held[ramp], waves["charge"][1][ramp])
        if voltage is not None:
            cliffs.append((supply, temp, voltage))
    return rows, cliffs


def integrator_deck(files, corner, high_ns, period_ns, range_name="lo"):
    """The deck of two runs of phi1 width about t1 less and more a tenth, and the number of runs."""
    start, vdd = 100.0, corner["vdd"]
    hold_at = start + 19 * period_ns
    blocks = [INTEGRATOR_RUN.format(index=index, high=f"{scale * high_ns:.4f}", period=f"{period_ns:.4f}", half=vdd / 2,
                                    stop=f"{hold_at + 60:.4f}", before=f"{hold_at - 1:.4f}", after=f"{hold_at + 50:.4f}")
              for index, scale in enumerate((0.9, 1.1))]
    return INTEGRATOR.format(vdd=vdd, runs="".join(blocks), range_hi=RANGES[range_name]["range_hi"], **files), len(blocks)


def integrator_runs(folder, files, corner, high_ns, period_ns, log, range_name="lo"):
    """The held bias before each pulse and around hold, in each run of the integrator deck."""
    vdd = corner["vdd"]
    deck, count = integrator_deck(files, corner, high_ns, period_ns, range_name)
    for old in folder.glob("integrator_*.dat"):
        old.unlink()
    rows = lines(ngspice(folder, "integrator", deck, log), "integrator run", count, 4)
    runs = []
    for index, t1, before, after in rows:
        try:
            waves = read(folder / f"integrator_{index:g}.dat", ["vhold", "phi1"])
            rises = measure.rising_edges(*waves["phi1"], vdd / 2)
        except MeasureError as error:
            raise BenchError(f"integrator run {index:g}: {error}") from None
        if len(rises) != model_fit.PULSES:
            raise BenchError(f"integrator run {index:g}: {len(rises)} phi1 pulses, expected {model_fit.PULSES}")
        samples = [float(value) for value in np.interp(rises, *waves["vhold"])] + [before]
        runs.append((t1 * 1e9, samples, after))
    return runs


def core_decks(files, corner, range_name="lo"):
    """One core deck a point, the points (bias, supply, temperature) and the window's start."""
    vdd, temp = corner["vdd"], corner["temp"]
    points = [(bias, vdd, temp) for bias in BIASES]
    points += [(bias, supply, temp) for supply in SUPPLIES if supply != vdd for bias in SIDE_BIASES]
    points += [(bias, vdd, other) for other in TEMPERATURES if other != temp for bias in SIDE_BIASES]
    window = core_window(range_name)
    stop = f"{1e9 * (window + CORE_PERIODS / post.CARRIER_HZ) + 0.5:.1f}"
    fine = f"{1e9 * max(window - CORE_FINE_LEAD, CORE_CARRIER):.1f}"
    settings = RANGES[range_name]
    idle, beside = "", ""
    if settings["idle"]:
        other = RANGES[settings["idle"]]
        idle = CORE_IDLE.format(root=ROOT, core=other["core"], network=other["network"], wire=other["wire"], range_hi=settings["range_hi"])
        beside = f", {other['core']} idle on the same antenna"
    shared = settings | files | {"idle": idle, "beside": beside}
    decks = [CORE.format(vdd=vdd, root=ROOT, carrier=f"{CORE_CARRIER * 1e9:g}", **shared,
                         points=CORE_POINT.format(index=index, bias=bias, vddpa=supply, temp=at, stop=stop, fine=fine))
             for index, (bias, supply, at) in enumerate(points)]
    return decks, points, window


def core_point(folder, index, deck, log):
    (number,), = lines(ngspice(folder, f"core_{index}", deck, log), "core point", 1, 1)
    if number != index:
        raise BenchError(f"the deck of core point {index} printed point {number:g}")


def core_rows(folder, points, window):
    rows = []
    for index, (bias, supply, at) in enumerate(points):
        try:
            figures = post.core_file(folder / f"core_{index}.dat", window, CORE_PERIODS)
        except MeasureError as error:
            raise BenchError(f"core point {index} ({bias} V bias, {supply} V, {at} C): {error}") from None
        rows.append((bias, supply, at, figures["pout_dbm"], figures["drain_eff_pct"]))
    return rows


def calibration_params(folder, files, corner, log, range_name="lo"):
    """Ring, converter and integrator parameters from their decks, run one after another."""
    ring = ring_points(folder, files, corner, log)
    converter, cliffs = converter_points(folder, files, corner, log)
    params = model_fit.fit_ring(ring) | model_fit.fit_converter(converter)
    here = model_fit.ring_times(params, corner["vdd"], corner["temp"])
    runs = integrator_runs(folder, files, corner, here["high"], here["period"], log, range_name)
    current = model_fit.iref_ua(params, corner["vdd"], corner["temp"])
    limit = model_fit.fit_cliff(cliffs, corner["vdd"], corner["temp"])
    return params | model_fit.fit_integrator(runs, current, corner["vdd"], corner["temp"], limit)


def run_model(folder, params_file, corner, range_name="lo"):
    binary = folder / "model.vvp"
    sources = [ROOT / "model/regcpa_model.sv", ROOT / "rtl/cal_sequencer.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "regcpa_model", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_file}", f"+vddpa={corner['vdd']}", f"+temp={corner['temp']}",
                             f"+range={range_name}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped (exit {result.returncode}); see {folder}/model.log")
    figures = {}
    for name, value in re.findall(rf"^model (\w+) = ({NUMBER})$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    missing = {"range_hi", "pout_dbm", "tring_ns", "vhold_v", "drain_eff_pct"} - figures.keys()
    if missing:
        raise BenchError(f"the model printed no {', '.join(sorted(missing))}; see {folder}/model.log")
    if figures["range_hi"] != (range_name == "hi"):
        raise BenchError(f"the model ran range_hi = {figures['range_hi']:g} when asked for the {range_name} range")
    return figures


def tx_deck(header, netlist, folder, bench="tx"):
    """benches/tx.sp or tx_hi.sp over the hand-written levels of spice/regcpa.spice, with the cells from the netlist alone."""
    cosim = folder / "cal_sequencer.vvp"
    cosim.unlink(missing_ok=True)
    cosim.symlink_to(ROOT / "build/rtl/cal_sequencer.vvp")
    levels = []
    for line in (ROOT / "spice/regcpa.spice").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            levels.append(line)
        elif match[1] in ("pa_network.spice", "pa_network_hi.spice", "cal_sequencer.spice"):
            text = (ROOT / "spice" / match[1]).read_text()
            levels.append(text.replace("$ROOT/build/rtl/cal_sequencer.vvp", "./cal_sequencer.vvp"))
        elif not (match[1].startswith("../build/xschem/") or match[1] == "sg13g2_stdcell.spice"):
            raise BenchError(f"spice/regcpa.spice includes {match[1]}, which the model bench does not know")
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"there is no bench {path}")
    text = path.read_text().splitlines()
    if len(text) < 2 or text[1].strip() != ".include ../spice/regcpa.spice":
        raise BenchError(f"benches/{bench}.sp no longer includes spice/regcpa.spice on its second line")
    deck = "\n".join([text[0], f".include {header}", f".include {netlist}", *levels, *text[2:]]) + "\n"
    shadows = re.findall(r"(?im)^\.subckt\s+(pa_core|pa_core_hi|pa_driver|ring_osc|noc_gen|integrator|opamp|vi_conv)\b", deck)
    if shadows or "build/xschem" in deck:
        raise BenchError(f"the tx deck would define {', '.join(shadows) or 'cells from build/xschem'} beside the netlist")
    return deck


def transistors(folder, header, netlist, log, range_name="lo"):
    bench = RANGES[range_name]["bench"]
    step = post_step(range_name)
    ngspice(folder, bench, tx_deck(header, netlist, folder, bench), log)
    try:
        figures = step(folder)
    except MeasureError as error:
        raise BenchError(f"{bench} post: {error}") from None
    text = (folder / f"{bench}.log").read_text()
    held = re.search(rf"^vhold_v\s*=\s*({NUMBER})", text, re.MULTILINE)
    if not held:
        raise BenchError(f"the {bench} deck printed no vhold_v")
    return figures | {"vhold_v": float(held[1])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--range", dest="range_name", choices=tuple(RANGES), default="lo",
                        help="output stage to fit and run: pa_core (lo) or pa_core_hi (hi)")
    parser.add_argument("--params", type=Path, help="parameter file to write (default: params.txt in the folder)")
    parser.add_argument("--no-tx", action="store_true", help="fit and run the model only")
    args = parser.parse_args(argv)
    if None in (args.folder, args.header, args.netlist, args.corner, args.vdd, args.temp):
        parser.error("give the folder, header, netlist, corner, vdd and temp (signoff sets them)")
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = {"header": args.header.resolve(), "netlist": args.netlist.resolve()}
    corner = {"name": args.corner, "vdd": args.vdd, "temp": args.temp}
    range_name = args.range_name
    params_file = args.params.resolve() if args.params else folder / "params.txt"
    log = []
    figures = {}
    pool = ThreadPoolExecutor(max_workers=1)
    workers = ThreadPoolExecutor(max_workers=SIMULATIONS)
    try:
        for tool in ("ngspice", "iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")

        # the tx deck and the core points need nothing from the calibration's decks, so all run at once, SIMULATIONS
        # ngspice processes at most
        whole = None if args.no_tx else pool.submit(transistors, folder, files["header"], files["netlist"], log, range_name)
        for old in folder.glob("core_*.dat"):
            old.unlink()
        calibration = workers.submit(calibration_params, folder, files, corner, log, range_name)
        decks, points, window = core_decks(files, corner, range_name)
        cores = [workers.submit(core_point, folder, index, deck, log) for index, deck in enumerate(decks)]
        params = calibration.result()
        for core in cores:
            core.result()
        params |= model_fit.fit_output(core_rows(folder, points, window), corner["vdd"], corner["temp"], range_name)
        model_fit.write_params(params_file, params, f"generated by the model bench (python/regcpa/model_bench.py) at corner {corner['name']}, "
                                                    f"{range_name} range")
        model = run_model(folder, params_file, corner, range_name)
        figures |= model
        if not args.no_tx:
            tx = whole.result()
            figures |= {"tx_" + name: tx[name] for name in ("pout_dbm", "vhold_v", "drain_eff_pct")}
            figures["pout_error_db"] = measure.pout_error_db(model["pout_dbm"], tx["pout_dbm"])
            figures["vhold_error_mv"] = 1e3 * (model["vhold_v"] - tx["vhold_v"])
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    finally:
        workers.shutdown(wait=True, cancel_futures=True)
        pool.shutdown(wait=True)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, seconds in log:
        name = "core" if name.startswith("core_") else name
        figures[f"{name}_wall_s"] = figures.get(f"{name}_wall_s", 0) + seconds
    figures["cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
