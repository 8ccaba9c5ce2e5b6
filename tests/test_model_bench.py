import re
import subprocess
from pathlib import Path

import pytest

from regcpa import model_bench
from regcpa.model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent


def test_lines_reads_the_points_of_a_deck():
    text = "Note: something\nring point 1.2 27 1.2 3.1e-08 3.2e-08 3.0e-08\nring point 1.32 27 1.32 2.9e-08 3e-08 2.8e-08\n"
    rows = model_bench.lines(text, "ring point", 2, 6)
    assert rows[1] == [1.32, 27, 1.32, 2.9e-08, 3e-08, 2.8e-08]


def test_lines_rejects_a_missing_or_garbled_point():
    text = "ring point 1.2 27 1.2 3.1e-08 3.2e-08 3.0e-08\n"
    with pytest.raises(BenchError):
        model_bench.lines(text, "ring point", 2, 6)
    with pytest.raises(BenchError):
        model_bench.lines(text.replace("3.0e-08", "failed"), "ring point", 1, 6)
    with pytest.raises(BenchError):
        model_bench.lines(text, "ring point", 1, 5)


def test_tx_deck_takes_every_cell_from_the_netlist(tmp_path):
    deck = model_bench.tx_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert "build/xschem" not in deck
    assert not re.search(r"(?im)^\.subckt\s+(pa_core|pa_driver)\b", deck)
    assert re.search(r"(?im)^\.subckt\s+regcpa\b", deck) and re.search(r"(?im)^\.subckt\s+cal_sequencer\b", deck)
    assert deck.index(".include " + str(tmp_path / "cells.spice")) < deck.index(".subckt regcpa")
    assert 'sim_args=["./cal_sequencer.vvp"]' in deck
    assert (tmp_path / "cal_sequencer.vvp").is_symlink()


def test_converter_deck_probes_nodes_that_the_converter_draws():
    drawn = set(re.findall(r"\blab=(\w+)", (ROOT / "xschem/vi_conv.sch").read_text()))
    probed = set(re.findall(r"\bxconv\.(\w+)", model_bench.CONVERTER))
    assert probed == {"feedback", "tap_top"}
    assert probed <= drawn


def test_converter_deck_ramps_the_held_voltage_after_the_reset():
    deck = model_bench.CONVERTER.format(header="h", netlist="n", vdd=1.2, supplies="1.2", temperatures="27",
                                        low=0.2, reset=200, reset_end=200.1, ramp=300, ramp_end=4300)
    assert "pwl(0 0.2 300n 0.2 4300n {supply})" in deck
    assert "tran 1n 4300n" in deck


def test_core_window_follows_the_tx_post_step():
    assert model_bench.core_window() == pytest.approx(model_bench.CORE_CARRIER + 160e-9)


FILES = {"header": "header.spice", "netlist": "cells.spice"}
CORNER = {"name": "tt", "vdd": 1.2, "temp": 27}


def instances(deck, cell):
    return [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] == cell and line.startswith("x")]


@pytest.mark.parametrize("range_name, level", [("lo", "0"), ("hi", "vdd")])
def test_integrator_deck_loads_the_hold_node_with_both_cores(range_name, level):
    deck, count = model_bench.integrator_deck(FILES, CORNER, 40.0, 64.0, range_name)
    assert count == 2
    for cell in ("pa_core", "pa_core_hi"):
        (ports,) = instances(deck, cell)
        # rfinp rfinn vbias drainp drainn tapp tapn tx_en range_hi vdd vss
        assert ports[3] == "vhold"
        assert ports[8:12] == ["vdd", level, "vdd", "0"]


@pytest.mark.parametrize("range_name, level, selected, idle, wires", [
    ("lo", "0", ("pa_core", "pa_network"), ("pa_core_hi", "pa_network_hi"), ("30f", "60f")),
    ("hi", "vdd", ("pa_core_hi", "pa_network_hi"), ("pa_core", "pa_network"), ("60f", "30f"))])
def test_core_deck_selects_the_range_with_the_other_idle_on_ant(range_name, level, selected, idle, wires):
    decks, points, window = model_bench.core_decks(FILES, CORNER, range_name)
    deck = decks[5]
    assert deck.splitlines()[0] == f"model bench: {selected[0]} and {selected[1]} into 50 ohm at fixed gate biases, {idle[0]} idle on the same antenna"
    assert "spice/pa_network.spice" in deck and "spice/pa_network_hi.spice" in deck
    (active,), (standing,) = instances(deck, selected[0]), instances(deck, idle[0])
    # rfinp rfinn vbias drainp drainn tapp tapn tx_en range_hi vdd vss, range_hi the same on both
    for ports in (active, standing):
        assert ports[1:4] == ["rfinp", "rfinn", "vbias"] and ports[8:12] == ["vdd", level, "vdd", "0"]
    (tank,), (idle_tank,) = instances(deck, selected[1]), instances(deck, idle[1])
    assert tank[1:5] == active[4:8] and idle_tank[1:5] == standing[4:8] and tank[5] == idle_tank[5] == "ant"
    assert not set(active[4:8]) & set(standing[4:8])
    assert f"xcwire_drainp drainp 0 cparasitic c={wires[0]}" in deck and f"xcwire_idle_drainp idle_drainp 0 cparasitic c={wires[1]}" in deck
    # both ranges at reltol 1e-3, the ring-up at free steps, and 25 ps steps from 25 ns before the window to its end
    assert "option reltol=1e-3" in deck and "stop when time > 140.0n\ntran 25p 205.2n\nunset nostepsizelimit" in deck
    assert deck.count("alterparam bias=") == 1 and "alterparam bias=0.4\n" in deck and 'echo "core point 5"' in deck
    assert len(decks) == len(points) == 24 and window == pytest.approx(model_bench.CORE_CARRIER + 160e-9)


def test_core_window_of_the_high_range_follows_its_post_step(monkeypatch):
    assert model_bench.core_window("hi") == pytest.approx(model_bench.CORE_CARRIER + 160e-9)
    monkeypatch.setattr(model_bench.post, "tx_hi", lambda folder, carrier_start=6.9e-6, window_start=7.0e-6: {})
    assert model_bench.core_window("hi") == pytest.approx(model_bench.CORE_CARRIER + 100e-9)
    assert model_bench.core_window("lo") == pytest.approx(model_bench.CORE_CARRIER + 160e-9)
    monkeypatch.setattr(model_bench.post, "tx_hi", lambda folder: {})
    with pytest.raises(BenchError):
        model_bench.core_window("hi")
    monkeypatch.setattr(model_bench.post, "tx_hi", lambda folder, carrier_start=6.9e-6, window_start=6.8e-6: {})
    with pytest.raises(BenchError):
        model_bench.core_window("hi")


def test_tx_deck_of_the_high_range_is_the_tx_hi_bench(tmp_path):
    deck = model_bench.tx_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tx_hi")
    assert deck.splitlines()[0] == (ROOT / "benches/tx_hi.sp").read_text().splitlines()[0]
    assert "3.401u {vdd}" in deck and "build/xschem" not in deck
    assert model_bench.RANGES["hi"]["bench"] == "tx_hi" and model_bench.post_step("hi") is model_bench.post.tx_hi
    with pytest.raises(BenchError):
        model_bench.tx_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tx_mid")


def test_main_takes_lo_or_hi_alone(tmp_path):
    common = ["--folder", str(tmp_path), "--header", "h", "--netlist", "n", "--corner", "tt", "--vdd", "1.2", "--temp", "27"]
    with pytest.raises(SystemExit):
        model_bench.main([*common, "--range", "mid"])


def test_run_model_runs_the_range_asked_for(tmp_path, cases):
    corner = {"name": "tt", "vdd": 1.2, "temp": 27}
    low = model_bench.run_model(tmp_path, cases / "model_params_ranges.txt", corner, "lo")
    high = model_bench.run_model(tmp_path, cases / "model_params_ranges.txt", corner, "hi")
    assert low["range_hi"] == 0 and high["range_hi"] == 1
    assert high["pout_dbm"] - low["pout_dbm"] == pytest.approx(20.0, abs=1e-3)
    assert high["vhold_v"] == low["vhold_v"]
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, cases / "model_params.txt", corner, "hi")


def test_core_point_checks_its_own_line(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ngspice", lambda folder, name, deck, log: "core point 3\n")
    model_bench.core_point(tmp_path, 3, "deck", [])
    with pytest.raises(BenchError):
        model_bench.core_point(tmp_path, 4, "deck", [])
    monkeypatch.setattr(model_bench, "ngspice", lambda folder, name, deck, log: "core point 3 failed\n")
    with pytest.raises(BenchError):
        model_bench.core_point(tmp_path, 3, "deck", [])
    monkeypatch.setattr(model_bench, "ngspice", lambda folder, name, deck, log: "")
    with pytest.raises(BenchError):
        model_bench.core_point(tmp_path, 3, "deck", [])


def test_ngspice_runs_two_at_most(tmp_path, monkeypatch):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    running, most, lock = [0], [0], threading.Lock()

    def fake(*args, **kwargs):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return subprocess.CompletedProcess(args, 0, "", "")

    monkeypatch.setattr(model_bench.subprocess, "run", fake)
    log = []
    with ThreadPoolExecutor(max_workers=6) as pool:
        list(pool.map(lambda index: model_bench.ngspice(tmp_path, f"deck_{index}", "* deck\n", log), range(12)))
    assert most[0] == model_bench.SIMULATIONS == 2 and len(log) == 12
