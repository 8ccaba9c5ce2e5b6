import numpy as np
import pytest

from conftest import write_wrdata
from regcpa import post
from regcpa.wrdata import MeasureError

F0 = post.CARRIER_HZ
VDD = 1.2


def pulse_train(time, start, count, period=40e-9):
    phase = ((time - start) / period) % 1
    return (time > start) & (time < start + count * period) & (phase < 0.45)


def write_tx(folder, pulses=16, done_at=3.2e-6, amplitude=0.0794, swing=0.8, core_supply=VDD, core_current=-200e-6,
             idle_swing=0.1):
    time = np.linspace(0, 3.6e-6, 3601)
    phi1 = np.where(pulse_train(time, 1.2e-6, pulses), VDD, 0.0)
    done = np.where(time > done_at, VDD, 0.0)
    write_wrdata(folder / "tx_cal.dat", time, phi1, done, np.full_like(time, VDD))
    write_rf(folder, np.linspace(3.5e-6, 3.6e-6, 10001), amplitude, swing, core_supply, core_current, idle_swing)


def write_rf(folder, time, amplitude, swing, core_supply=VDD, core_current=-200e-6, idle_swing=0.1):
    carrier = np.sin(2 * np.pi * F0 * time)
    ant = amplitude * carrier + amplitude / 100 * np.sin(4 * np.pi * F0 * time)
    pair_current = -150e-6 * np.ones_like(time)
    core_current = np.full_like(time, core_current)
    drainp = VDD + swing * carrier
    drainn = VDD - swing * carrier
    midp, midn = 0.5 + 0.4 * carrier, 0.5 - 0.4 * carrier
    gatep, gaten = 0.3 + 0.5 * carrier, 0.3 - 0.5 * carrier
    # the idle pair: gates parked at vss, drains moved only by what reaches them from ant
    idle_drainp, idle_drainn = VDD + idle_swing * carrier, VDD - idle_swing * carrier
    idle_mid, idle_gate = np.full_like(time, 0.6), np.zeros_like(time)
    supply = np.full_like(time, VDD)
    write_wrdata(folder / "tx_rf.dat", time, ant, supply, pair_current, np.full_like(time, core_supply), core_current,
                 drainp, drainn, midp, midn, gatep, gaten, idle_drainp, idle_drainn, idle_mid, idle_mid, idle_gate, idle_gate)


def write_tx_hi(folder, first=16, second=16, first_done=2.2e-6, second_done=5.6e-6, amplitude=0.251):
    time = np.linspace(0, 7.1e-6, 7101)
    phi1 = np.where(pulse_train(time, 1.2e-6, first) | pulse_train(time, 4.7e-6, second), VDD, 0.0)
    done = np.where(((time > first_done) & (time < 3.3e-6)) | (time > second_done), VDD, 0.0)
    write_wrdata(folder / "tx_cal.dat", time, phi1, done, np.full_like(time, VDD))
    write_rf(folder, np.linspace(7.0e-6, 7.1e-6, 10001), amplitude, 0.8)


def test_tx_figures_of_a_known_waveform(tmp_path):
    write_tx(tmp_path)
    figures = post.tx(tmp_path)
    assert figures["charge_pulses"] == 16
    assert figures["pout_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["drain_eff_pct"] == pytest.approx(63.04e-6 / 180e-6 * 100, rel=5e-3)
    assert figures["supply_mw"] == pytest.approx(0.42, rel=1e-3)
    assert figures["upper_ds_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["lower_ds_v"] == pytest.approx(0.9, abs=0.01)
    assert figures["upper_gd_v"] == pytest.approx(0.8, abs=0.01)
    assert figures["lower_gd_v"] == pytest.approx(0.2 + 0.1, abs=0.01)
    assert figures["upper_gs_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["stress_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["drain_bulk_p_v"] == pytest.approx(2.0, abs=0.01)


def test_tx_global_efficiency_counts_both_supplies(tmp_path):
    write_tx(tmp_path, core_supply=1.0, core_current=-400e-6)
    figures = post.tx(tmp_path)
    assert figures["supply_mw"] == pytest.approx(0.58, rel=1e-3)
    assert figures["global_eff_pct"] == pytest.approx(63.04e-6 / 580e-6 * 100, rel=5e-3)
    assert figures["drain_eff_pct"] == pytest.approx(63.04e-6 / 180e-6 * 100, rel=5e-3)


def test_tx_fails_without_the_core_supply(tmp_path):
    write_tx(tmp_path)
    rows = [line.split() for line in (tmp_path / "tx_rf.dat").read_text().splitlines()]
    (tmp_path / "tx_rf.dat").write_text("".join(" ".join(row[:8] + row[10:]) + "\n" for row in rows))
    with pytest.raises(MeasureError, match="columns"):
        post.tx(tmp_path)


def test_tx_idle_pair_stress_apart_from_the_active_one(tmp_path):
    write_tx(tmp_path, idle_swing=0.1)
    figures = post.tx(tmp_path)
    assert figures["idle_stress_v"] == pytest.approx(0.7, abs=0.01)
    assert figures["stress_v"] == pytest.approx(1.1, abs=0.01)
    write_tx(tmp_path, idle_swing=1.0)
    figures = post.tx(tmp_path)
    assert figures["idle_stress_v"] == pytest.approx(1.6, abs=0.01)
    assert figures["stress_v"] == pytest.approx(1.1, abs=0.01)


def test_tx_hi_counts_each_calibration(tmp_path):
    write_tx_hi(tmp_path, first=16, second=15)
    figures = post.tx_hi(tmp_path)
    assert (figures["charge_pulses_first"], figures["charge_pulses"]) == (16, 15)
    write_tx_hi(tmp_path, first=15, second=16)
    figures = post.tx_hi(tmp_path)
    assert (figures["charge_pulses_first"], figures["charge_pulses"]) == (15, 16)
    assert figures["pout_dbm"] == pytest.approx(-2.0, abs=0.01)


def test_tx_hi_fails_when_the_first_calibration_is_unfinished(tmp_path):
    write_tx_hi(tmp_path, first_done=3.4e-6)
    with pytest.raises(MeasureError, match="first calibration"):
        post.tx_hi(tmp_path)


def test_tx_hi_fails_when_the_second_calibration_ends_late(tmp_path):
    write_tx_hi(tmp_path, second_done=6.95e-6)
    with pytest.raises(MeasureError, match="cal_done is low"):
        post.tx_hi(tmp_path)


def test_tx_counts_fifteen_pulses(tmp_path):
    write_tx(tmp_path, pulses=15)
    assert post.tx(tmp_path)["charge_pulses"] == 15


def test_tx_fails_when_cal_done_rises_late(tmp_path):
    write_tx(tmp_path, done_at=3.45e-6)
    with pytest.raises(MeasureError, match="cal_done is low"):
        post.tx(tmp_path)


def test_tx_fails_without_its_files(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        post.tx(tmp_path)


def test_tx_main_exits_nonzero_on_a_garbled_file(tmp_path, capsys):
    write_tx(tmp_path)
    (tmp_path / "tx_rf.dat").write_text("0 1 2\nnot numbers\n")
    assert post.main(["tx", str(tmp_path)]) == 1
    assert "tx post" in capsys.readouterr().err


def write_hold(folder, slope=-10.0, second=0.40, third=0.3984, third_done=46.6e-6, done_in_standby=False):
    time = np.arange(0, 47.5e-6, 10e-9)
    vhold = np.where(time < 3e-6, 0.0, 0.40 + slope * (time - 3e-6))
    vhold = np.where(time > 30e-6, second, vhold)
    vhold = np.where(time > 33.5e-6, 0.0, vhold)
    vhold = np.where(time > third_done - 0.2e-6, third, vhold)
    done = ((time > 3e-6) & (time < 28.5e-6)) | ((time > 32e-6) & (time < 33.5e-6)) | (time > third_done)
    if done_in_standby:
        done |= (time > 38e-6) & (time < 39e-6)
    done = np.where(done, VDD, 0.0)
    # 200 uA from vdd and 100 uA from vddpa after the wake, nothing before it
    supply = np.full_like(time, VDD)
    i_vdd = np.where(time > 43.5e-6, -200e-6, 0.0)
    i_vddpa = np.where(time > 43.5e-6, -100e-6, 0.0)
    write_wrdata(folder / "hold.dat", time, vhold, done, supply, i_vdd, supply, i_vddpa)


def test_hold_droop_and_recalibration(tmp_path):
    write_hold(tmp_path, slope=-10.0, second=0.41)
    figures = post.hold(tmp_path)
    assert figures["droop_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["recal_diff_mv"] == pytest.approx(10 + 10.0 * 5.4e-6 * 1e3, rel=1e-3)


def test_hold_cycle_through_standby_and_the_wake(tmp_path):
    write_hold(tmp_path, slope=0.0, third=0.4016)
    figures = post.hold(tmp_path)
    assert figures["cycle_diff_mv"] == pytest.approx(1.6, rel=1e-3)
    assert figures["wake_to_done_us"] == pytest.approx(3.1, abs=0.02)
    # 0.36 mW for 3.1 us
    assert figures["wake_energy_nj"] == pytest.approx(1.116, rel=0.01)


def test_hold_droop_upward_is_a_magnitude(tmp_path):
    write_hold(tmp_path, slope=+10.0)
    assert post.hold(tmp_path)["droop_mv"] == pytest.approx(1.0, rel=1e-3)


def test_hold_fails_without_second_calibration(tmp_path):
    time = np.arange(0, 47.5e-6, 10e-9)
    flat = np.full_like(time, VDD)
    write_wrdata(tmp_path / "hold.dat", time, np.full_like(time, 0.4), np.where(time > 3e-6, VDD, 0.0), flat,
                 0 * time, flat, 0 * time)
    with pytest.raises(MeasureError, match="second calibration"):
        post.hold(tmp_path)


def test_hold_fails_when_cal_done_rises_in_standby(tmp_path):
    write_hold(tmp_path, done_in_standby=True)
    with pytest.raises(MeasureError, match="standby"):
        post.hold(tmp_path)


def test_hold_fails_without_the_calibration_after_the_wake(tmp_path):
    write_hold(tmp_path, third_done=47.45e-6)
    with pytest.raises(MeasureError, match="after the wake"):
        post.hold(tmp_path)


def test_startup_takes_the_slowest_node(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    after = np.maximum(time - 0.1e-6, 0)
    fast = 0.6 * (1 - np.exp(-after / 0.05e-6))
    slow = 0.8 * (1 - np.exp(-after / 0.2e-6))
    write_wrdata(tmp_path / "startup.dat", time, fast, slow, fast)
    figures = post.startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.2 * np.log(100), rel=2e-2)
    write_wrdata(tmp_path / "startup.dat", time, slow, fast, fast)
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(0.2 * np.log(100), rel=2e-2)


def test_startup_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        post.startup(tmp_path)


def test_core_figures_of_a_known_waveform(tmp_path):
    time = np.arange(0, 150e-9, 10e-12)
    ant = 0.0794 * np.sin(2 * np.pi * F0 * time)
    write_wrdata(tmp_path / "core.dat", time, ant, np.full_like(time, VDD), np.full_like(time, -150e-6))
    figures = post.core(tmp_path)
    assert figures["pout_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(63.04e-6 / 180e-6 * 100, rel=5e-3)


def test_core_reads_both_pairs_when_the_deck_writes_them(tmp_path):
    time = np.arange(0, 150e-9, 10e-12)
    carrier = np.sin(2 * np.pi * F0 * time)
    ant = 0.0794 * carrier + 0.0794 / 100 * np.sin(4 * np.pi * F0 * time)
    write_wrdata(tmp_path / "core.dat", time, ant, np.full_like(time, VDD), np.full_like(time, -150e-6))
    active = [VDD + 0.8 * carrier, VDD - 0.8 * carrier, 0.5 + 0.4 * carrier, 0.5 - 0.4 * carrier,
              0.3 + 0.5 * carrier, 0.3 - 0.5 * carrier, VDD + 0.003 * np.sin(4 * np.pi * F0 * time)]
    # the idle pair's cascode gate sits at vss, so its drain alone sets the gate-drain figure
    idle = [VDD + 0.1 * carrier, VDD - 0.1 * carrier, np.full_like(time, 0.01), np.full_like(time, 0.01),
            np.full_like(time, 0.3), np.full_like(time, 0.3), np.zeros_like(time)]
    write_wrdata(tmp_path / "core_pair.dat", time, np.full_like(time, VDD), np.full_like(time, -100e-6), *active, *idle)
    figures = post.core(tmp_path)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["supply_mw"] == pytest.approx(0.3, rel=5e-3)
    assert figures["stress_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["idle_stress_v"] == pytest.approx(VDD + 0.1, abs=0.01)
    assert figures["casc_ripple_mv"] == pytest.approx(6.0, abs=0.1)


def test_core_fails_on_a_short_run(tmp_path):
    time = np.arange(0, 100e-9, 10e-12)
    write_wrdata(tmp_path / "core.dat", time, np.sin(2 * np.pi * F0 * time), np.full_like(time, VDD), np.full_like(time, -1e-4))
    with pytest.raises(MeasureError, match="outside the waveform"):
        post.core(tmp_path)
