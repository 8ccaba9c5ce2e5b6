import re
import subprocess
from pathlib import Path

import pytest

from regcpa import model_fit

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "regcpa_model", "-o", str(binary),
                    str(ROOT / "model/regcpa_model.sv"), str(ROOT / "rtl/cal_sequencer.sv")], check=True)
    return binary


def run(model, *plusargs):
    result = subprocess.run(["vvp", "-n", str(model), *plusargs], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^model (\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


@pytest.mark.parametrize("supply, temp", [(1.2, 27), (1.08, -20), (1.32, 85)])
def test_model_follows_the_laws(model, cases, supply, temp):
    params = model_fit.read_params(cases / "model_params.txt")
    expected = model_fit.law(params, supply, temp)
    result, figures = run(model, f"+params={cases / 'model_params.txt'}", f"+vddpa={supply}", f"+temp={temp}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["charge_pulses"] == 16
    assert figures["tring_ns"] == pytest.approx(expected["tring_ns"], abs=0.01)
    assert figures["t1_ns"] == pytest.approx(expected["t1_ns"], abs=0.01)
    assert figures["iref_ua"] == pytest.approx(expected["iref_ua"], rel=1e-4)
    assert figures["vhold_v"] == pytest.approx(expected["vhold_v"], abs=1e-5)
    assert figures["pout_dbm"] == pytest.approx(expected["pout_dbm"], abs=1e-3)
    assert figures["drain_eff_pct"] == pytest.approx(expected["drain_eff_pct"], abs=0.01)


def test_frozen_bias_sets_the_output_alone(model, cases):
    params = model_fit.read_params(cases / "model_params.txt")
    _, figures = run(model, f"+params={cases / 'model_params.txt'}", "+vddpa=1.08", "+temp=85", "+vbias=0.25")
    assert figures["vbias_v"] == pytest.approx(0.25)
    assert figures["pout_dbm"] == pytest.approx(model_fit.output(params, 0.25, 1.08, 85)[0], abs=1e-3)


@pytest.mark.parametrize("name", ["int_ch_pf", "conv_vref_tc"])
@pytest.mark.parametrize("change", ["drop", "garble", "repeat"])
def test_model_stops_on_a_bad_parameter_file(model, cases, tmp_path, change, name):
    lines = (cases / "model_params.txt").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(name + " "))
    if change == "drop":
        del lines[index]
    elif change == "garble":
        lines[index] = f"{name} ten"
    else:
        lines.append(lines[index])
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(model, f"+params={path}", "+vddpa=1.2", "+temp=27")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not figures


def test_model_stops_without_a_parameter_file(model):
    result, figures = run(model, "+vddpa=1.2", "+temp=27")
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("supply, temp", [(1.2, 27), (1.32, 85)])
def test_high_range_reads_its_own_output_stage(model, cases, supply, temp):
    path = cases / "model_params_ranges.txt"
    params = model_fit.read_params(path)
    _, low = run(model, f"+params={path}", f"+vddpa={supply}", f"+temp={temp}")
    result, high = run(model, f"+params={path}", f"+vddpa={supply}", f"+temp={temp}", "+range=hi")
    assert result.returncode == 0, result.stdout + result.stderr
    assert low["range_hi"] == 0 and high["range_hi"] == 1
    # ten times the gain and the limit: the same calibration, 20 dB more, the same efficiency
    assert high["vhold_v"] == low["vhold_v"]
    assert high["pout_dbm"] - low["pout_dbm"] == pytest.approx(20.0, abs=1e-3)
    assert high["drain_eff_pct"] == pytest.approx(low["drain_eff_pct"], abs=0.01)
    assert high["pout_dbm"] == pytest.approx(model_fit.law(params, supply, temp, "hi")["pout_dbm"], abs=1e-3)
    _, default = run(model, f"+params={path}", f"+vddpa={supply}", f"+temp={temp}", "+range=lo")
    assert default == low


def test_high_range_needs_no_low_range_stage(model, cases, tmp_path):
    lines = (cases / "model_params_ranges.txt").read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in lines if not re.match(r"out_(?!hi_)", line)) + "\n")
    result, figures = run(model, f"+params={path}", "+vddpa=1.2", "+temp=27", "+range=hi")
    assert result.returncode == 0 and figures["range_hi"] == 1
    result, figures = run(model, f"+params={path}", "+vddpa=1.2", "+temp=27")
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("plusarg", ["+range=mid", "+range=HI", "+range="])
def test_model_stops_on_an_unknown_range(model, cases, plusarg):
    result, figures = run(model, f"+params={cases / 'model_params_ranges.txt'}", "+vddpa=1.2", "+temp=27", plusarg)
    assert result.returncode != 0 and not figures


def test_high_range_stops_on_a_bad_output_parameter(model, cases, tmp_path):
    lines = (cases / "model_params_ranges.txt").read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("out_hi_knee ")) + "\n")
    result, figures = run(model, f"+params={path}", "+vddpa=1.2", "+temp=27", "+range=hi")
    assert result.returncode != 0 and "out_hi_knee" in result.stdout + result.stderr and not figures
    path.write_text("\n".join("out_hi_gain many" if line.startswith("out_hi_gain ") else line for line in lines) + "\n")
    result, figures = run(model, f"+params={path}", "+vddpa=1.2", "+temp=27", "+range=hi")
    assert result.returncode != 0 and not figures
