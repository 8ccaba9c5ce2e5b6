import numpy as np
import pytest

from conftest import write_wrdata
from regcpa import post
from regcpa.wrdata import MeasureError

VDD = 1.2


def write_standby(folder, high_ua=0.3, low_ua=0.8, vdd_share=0.25, wake_tau=0.05e-6, done_first=3.0e-6,
                  done_in_standby=False):
    time = np.concatenate([np.linspace(0, 3.6e-6, 400), np.linspace(3.7e-6, 2003.4e-6, 4000),
                           np.linspace(2003.5e-6, 2004.7e-6, 2000)])
    total = np.where(time < 3.5e-6, 200e-6, np.where(time < 1003.5e-6, high_ua * 1e-6, low_ua * 1e-6))
    total = np.where(time >= 2003.5e-6, 150e-6, total)
    done = np.where((time > done_first) & (time < 3.5e-6), VDD, 0.0)
    if done_in_standby:
        done = np.where((time > 500e-6) & (time < 600e-6), VDD, done)
    vhold = np.where(time < 3.0e-6, 0.0, np.where(time < 3.5e-6, 0.3, 0.0))
    since = np.clip(time - 2003.5e-6, 0, None)
    drive = np.where(time < 3.5e-6, 0.6, np.where(time < 2003.5e-6, 0.0, 0.6 * (1 - np.exp(-since / wake_tau))))
    drive_slow = np.where(time < 2003.5e-6, drive, 0.55 * (1 - np.exp(-since / (2 * wake_tau))))
    supply = np.full_like(time, VDD)
    write_wrdata(folder / "standby.dat", time, supply, -vdd_share * total, supply, -(1 - vdd_share) * total, vhold,
                 done, drive, drive_slow)


def test_standby_current_wake_and_cycle(tmp_path):
    write_standby(tmp_path)
    figures = post.standby(tmp_path)
    assert figures["standby_reset_high_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["standby_reset_low_ua"] == pytest.approx(0.8, rel=1e-3)
    assert figures["standby_ua"] == pytest.approx(0.8, rel=1e-3)
    # the slower driver, 2 tau ln(100 / 1) to within 1 %
    assert figures["wake_us"] == pytest.approx(2 * 0.05 * np.log(100), rel=0.02)
    assert figures["vhold_v"] == pytest.approx(0.3)
    assert figures["standby_vhold_mv"] == pytest.approx(0.0, abs=1e-9)


def test_standby_takes_the_larger_current_in_both_orders(tmp_path):
    write_standby(tmp_path, high_ua=2.0, low_ua=0.5)
    assert post.standby(tmp_path)["standby_ua"] == pytest.approx(2.0, rel=1e-3)


def test_standby_fails_when_cal_done_rises_in_standby(tmp_path):
    write_standby(tmp_path, done_in_standby=True)
    with pytest.raises(MeasureError, match="standby"):
        post.standby(tmp_path)


def test_standby_fails_when_the_calibration_is_late(tmp_path):
    write_standby(tmp_path, done_first=3.45e-6)
    with pytest.raises(MeasureError, match="had not finished"):
        post.standby(tmp_path)


def test_standby_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    with pytest.raises(MeasureError):
        post.standby(tmp_path)
    (tmp_path / "standby.dat").write_text("0 1.2 0 x\n")
    assert post.main(["standby", str(tmp_path)]) == 1
    assert "standby post" in capsys.readouterr().err
