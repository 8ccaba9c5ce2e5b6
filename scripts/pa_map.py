#!/usr/bin/env python3
"""Output power of pa_core and pa_network, or of pa_core_hi and pa_network_hi, against gate bias and supply at three corners."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

from regcpa import measure, wrdata
from regcpa.rst import simple_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

CARRIER_HZ = 403.5e6
PERIOD = 1 / CARRIER_HZ
PERIODS = 16
SETTLE = 120e-9
SAMPLES_PER_PERIOD = 64
LOAD_OHM = 50.0
TARGET_DBM = -12.0
TARGET_HI_DBM = -2.0

CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "temp": 27},
    "ss": {"mos": "ss", "res": "wcs", "cap": "wcs", "temp": -20},
    "ff": {"mos": "ff", "res": "bcs", "cap": "bcs", "temp": 85},
}

PROBES = [
    "ant", "drainp", "drainn", "xcore.midp", "xcore.midn",
    "xcore.gatep", "xcore.gaten", "vdd",
]
PROBES_HI = [
    "ant", "drainp_hi", "drainn_hi", "xcore_hi.midp", "xcore_hi.midn",
    "xcore_hi.gatep", "xcore_hi.gaten", "vdd",
]


def target_dbm(high):
    return TARGET_HI_DBM if high else TARGET_DBM


def deck_text(corner, vddpa, biases, folder, stem, settle=SETTLE, high=False):
    """Both ranges hang on the bias and the antenna, as in the top level; range_hi picks the active one."""
    tstop = settle + PERIODS * PERIOD
    probes = PROBES_HI if high else PROBES
    range_hi = "vdd" if high else "0"
    lines = [
        f"pa_map {stem}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".include {ROOT}/build/xschem/pa_core.spice",
        f".include {ROOT}/build/xschem/pa_core_hi.spice",
        f".include {ROOT}/spice/pa_network.spice",
        f".include {ROOT}/spice/pa_network_hi.spice",
        f".temp {corner['temp']}",
        f".param vbias={biases[0]}",
        ".option method=gear reltol=1e-4",
        "",
        "* supplies, tied on the board",
        f"vpa vddpa 0 {vddpa}",
        f"vdd vdd 0 {vddpa}",
        "",
        "* carrier from 50 ohm",
        f"vrfp srcp 0 sin(0 0.2 {CARRIER_HZ:g} 0 0 0)",
        f"vrfn srcn 0 sin(0 0.2 {CARRIER_HZ:g} 0 0 180)",
        "rsrcp srcp rfinp 50",
        "rsrcn srcn rfinn 50",
        "",
        "* gate bias",
        "vbs vbsrc 0 {vbias}",
        "rbs vbsrc vbias 1k",
        "",
        "* tx_en held high with the supply",
        f"xcore rfinp rfinn vbias drainp drainn tapp tapn vdd {range_hi} vdd 0 pa_core",
        "xnet drainp drainn tapp tapn ant vddpa 0 pa_network",
        f"xcore_hi rfinp rfinn vbias drainp_hi drainn_hi tapp_hi tapn_hi vdd {range_hi} vdd 0 pa_core_hi",
        "xnet_hi drainp_hi drainn_hi tapp_hi tapn_hi ant vddpa 0 pa_network_hi",
        f"rant ant 0 {LOAD_OHM:g}",
        "",
        "* top-level wire loads",
        "Xcwire_dp drainp 0 cparasitic c=30f",
        "Xcwire_dn drainn 0 cparasitic c=30f",
        "Xcwire_tp tapp 0 cparasitic c=30f",
        "Xcwire_tn tapn 0 cparasitic c=30f",
        "Xcwire_dp_hi drainp_hi 0 cparasitic c=60f",
        "Xcwire_dn_hi drainn_hi 0 cparasitic c=60f",
        "Xcwire_tp_hi tapp_hi 0 cparasitic c=60f",
        "Xcwire_tn_hi tapn_hi 0 cparasitic c=60f",
        "",
        ".save " + " ".join(f"v({name})" for name in probes) + " i(vpa) i(vdd)",
        "",
        ".control",
    ]
    for index, bias in enumerate(biases):
        out = folder / f"{stem}_{index}.txt"
        lines += [
            f"alterparam vbias={bias}",
            "reset",
            f"tran {PERIOD / SAMPLES_PER_PERIOD:.4e} {tstop:.6e} 0 {PERIOD / 100:.4e}",
            "wrdata " + str(out) + " " + " ".join(f"v({name})" for name in probes) + " i(vpa) i(vdd)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(folder):
    text = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        text.append(f"osdi '{OSDI / name}'")
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def measure_point(path, vddpa, settle=SETTLE):
    names = [name.replace(".", "_") for name in PROBES] + ["i_vpa", "i_vdd"]
    waves = wrdata.read(path, names)
    time = waves["ant"][0]
    start = time[-1] - PERIODS * PERIOD
    if start < settle * 0.9:
        raise wrdata.MeasureError(f"{path}: run ended early")
    stop = start + PERIODS * PERIOD
    first, second, third = measure.harmonics(*waves["ant"], CARRIER_HZ, start, PERIODS)
    pout = first**2 / (2 * LOAD_OHM)
    pair = measure.mean_power(*waves["vdd"], waves["i_vpa"][1], start, stop)
    drive = measure.mean_power(*waves["vdd"], waves["i_vdd"][1], start, stop)

    stress = {}
    for side in "pn":
        drain, middle, gate = waves["drain" + side], waves["xcore_mid" + side], waves["xcore_gate" + side]
        zero = (time, 0 * time)
        for name, (a, b) in {"upper_ds": (drain, middle), "upper_gd": (drain, waves["vdd"]), "upper_gs": (waves["vdd"], middle),
                             "lower_ds": (middle, zero), "lower_gd": (middle, gate), "lower_gs": (gate, zero)}.items():
            stress[name + "_" + side] = measure.peak_difference(*a, *b, start, stop)
    peak = max(measure.peak_difference(*waves["drain" + side], time, 0 * time, start, stop) for side in "pn")
    return {
        "pout_dbm": measure.power_dbm(first, LOAD_OHM),
        "eff_pct": measure.drain_efficiency_pct(pout, pair),
        "h2_dbc": measure.dbc(second, first),
        "h3_dbc": measure.dbc(third, first),
        "pair_ua": 1e6 * pair / vddpa,
        "drive_ua": 1e6 * drive / vddpa,
        "vmax": measure.worst(stress)[1],
        "drain_peak": peak,
    }


def run_deck(corner, vddpa, biases, folder, stem, settle=SETTLE, high=False):
    """Simulate one corner and supply at each bias, and return the figures of each run."""
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text(corner, vddpa, biases, folder, stem, settle, high))
    log = folder / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return [measure_point(folder / f"{stem}_{index}.txt", vddpa, settle) for index in range(len(biases))]


def run_point(name, vddpa, biases, folder, high=False):
    figures = run_deck(CORNERS[name], vddpa, biases, folder, f"{name}_{vddpa:.2f}", high=high)
    return [(name, vddpa, bias, m) for bias, m in zip(biases, figures)]


def slope_near_target(points, target=TARGET_DBM):
    """Bias and slope (dB/mV) where the power crosses the target, from the bracketing pair."""
    points = sorted(points)
    for (v0, p0), (v1, p1) in zip(points, points[1:]):
        if (p0 - target) * (p1 - target) <= 0 and p1 != p0:
            bias = v0 + (target - p0) * (v1 - v0) / (p1 - p0)
            return bias, (p1 - p0) / ((v1 - v0) * 1e3)
    return None, None


def write_csv(path, results):
    names = ["pout_dbm", "eff_pct", "h2_dbc", "h3_dbc", "pair_ua", "drive_ua", "vmax", "drain_peak"]
    lines = [",".join(["corner", "vddpa", "vbias"] + names)]
    lines += [",".join([corner, f"{vddpa:g}", f"{bias:g}"] + [f"{m[name]:.6g}" for name in names]) for corner, vddpa, bias, m in results]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_report(path, results, high=False):
    target = target_dbm(high)
    active = "pa_core_hi with pa_network_hi, the low range idle" if high else "pa_core with pa_network, the high range idle"
    lines = [
        "Output power against gate bias",
        "==============================",
        "",
        f"{active}, into 50 ohm, schematic, 30 fF wire load at each low-range drain and tap and 60 fF at each "
        "high-range one, vdd and tx_en tied to vddpa, carrier 403.5 MHz at 200 mV peak each side from 50 ohm. "
        f"Figures are taken over {PERIODS} carrier periods after {SETTLE * 1e9:.0f} ns. "
        "Efficiency is the antenna power over the DC power drawn from vddpa. vmax is the "
        "largest gate-source, gate-drain or drain-source voltage of the four output devices, "
        "and the drain peak is taken against vss.",
        "",
    ]
    rows = []
    for corner, vddpa, bias, m in results:
        rows.append((corner, f"{vddpa:.2f}", f"{bias:.3f}", f"{m['pout_dbm']:.2f}", f"{m['eff_pct']:.1f}",
                     f"{m['h2_dbc']:.1f}", f"{m['h3_dbc']:.1f}", f"{m['pair_ua']:.0f}",
                     f"{m['drive_ua']:.0f}", f"{m['drain_peak']:.2f}", f"{m['vmax']:.2f}"))
    lines += simple_table(["corner", "vddpa (V)", "vbias (V)", "pout (dBm)", "eff (%)", "h2 (dBc)", "h3 (dBc)",
                    "vddpa (uA)", "vdd (uA)", "drain peak (V)", "vmax (V)"], rows)
    heading = f"Bias for {target:g} dBm"
    lines += ["", heading, "-" * len(heading), "",
              f"The slope is taken between the two bias points that bracket {target:g} dBm.", ""]
    rows = []
    for corner in dict.fromkeys(r[0] for r in results):
        for vddpa in dict.fromkeys(r[1] for r in results if r[0] == corner):
            points = [(r[2], r[3]["pout_dbm"]) for r in results if r[0] == corner and r[1] == vddpa]
            bias, slope = slope_near_target(points, target)
            if bias is None:
                rows.append((corner, f"{vddpa:.2f}", "not reached", "", f"{max(p for _, p in points):.2f}"))
            else:
                rows.append((corner, f"{vddpa:.2f}", f"{bias:.3f}", f"{slope:.4f}",
                             f"{max(p for _, p in points):.2f}"))
    lines += simple_table(["corner", "vddpa (V)", "vbias (V)", "dP/dVbias (dB/mV)", "highest pout (dBm)"], rows)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def values(text):
    if ":" in text:
        start, stop, step = (float(x) for x in text.split(":"))
        count = int(round((stop - start) / step)) + 1
        return [round(start + k * step, 6) for k in range(count)]
    return [float(x) for x in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", help="folder for scratch decks, logs and waveforms")
    parser.add_argument("output", help="reStructuredText table to write")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--vddpa", default="1.08,1.2,1.32")
    parser.add_argument("--vbias", default="0.15:0.6:0.05", help="start:stop:step or a list")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--range", choices=["lo", "hi"], default="lo", help="the active range, the other idle")
    args = parser.parse_args(argv)
    high = args.range == "hi"

    folder = pathlib.Path(args.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
    biases = values(args.vbias)
    if not biases or len(biases) > 40:
        parser.error("between 1 and 40 bias points")
    supplies = values(args.vddpa)

    jobs = [(corner, vddpa) for corner in corners for vddpa in supplies]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        futures = [pool.submit(run_point, corner, vddpa, biases, folder, high) for corner, vddpa in jobs]
        for future in futures:
            results += future.result()
    write_report(args.output, results, high)
    write_csv(pathlib.Path(args.output).with_suffix(".csv"), results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
