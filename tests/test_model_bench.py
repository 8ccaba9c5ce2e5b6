import re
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
