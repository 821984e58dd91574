import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import fit  # noqa: E402
from fit import ModelError  # noqa: E402

GAIN, SATURATION, COMPRESSION = 17.0, 1.2, 1.5
QUIESCENT, SLOPE, ORDER = 5.9e-3, 25e-3, 1.8
DRIVES = np.array([0.002, 0.012, 0.02, 0.028, 0.036, 0.05])
OUTPUTS = np.array([0.03, 0.15, 0.28, 0.4, 0.56, 0.84])


# EQUATIONS

def test_power_and_amplitude():
    assert fit.amplitude(0) == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert fit.dbm(math.sqrt(0.4)) == pytest.approx(10 * math.log10(4), rel=1e-12)
    assert fit.dbm(fit.amplitude(6.5)) == pytest.approx(6.5, rel=1e-12)


def test_rapp_drive_inverts_rapp():
    outputs = fit.rapp(DRIVES, GAIN, SATURATION, COMPRESSION)
    assert fit.rapp_drive(outputs, GAIN, SATURATION, COMPRESSION) == pytest.approx(DRIVES, rel=1e-10)
    with pytest.raises(ModelError, match="beyond the saturation"):
        fit.rapp_drive([1.3], GAIN, SATURATION, COMPRESSION)


# FITS

def test_gain_fit_known_answer():
    result = fit.fit_gain(DRIVES, fit.rapp(DRIVES, GAIN, SATURATION, COMPRESSION))
    assert result["gain"] == pytest.approx(GAIN, rel=1e-5)
    assert result["saturation"] == pytest.approx(SATURATION, rel=1e-4)
    assert result["order"] == pytest.approx(COMPRESSION, rel=1e-3)
    assert result["rms_db"] < 1e-6


def test_gain_fit_sees_half_the_gain_in_reverse_order():
    half = fit.fit_gain(DRIVES[::-1], fit.rapp(DRIVES[::-1], GAIN / 2, SATURATION, COMPRESSION))
    assert half["gain"] == pytest.approx(GAIN / 2, rel=1e-5)
    assert half["saturation"] == pytest.approx(SATURATION, rel=1e-4)


def test_gain_fit_of_a_linear_stage_is_linear():
    result = fit.fit_gain(DRIVES, GAIN * DRIVES)
    assert result["gain"] == pytest.approx(GAIN, rel=1e-4)
    assert fit.rapp(DRIVES, result["gain"], result["saturation"], result["order"]) == pytest.approx(GAIN * DRIVES, rel=1e-3)


def test_current_fit_known_answer():
    result = fit.fit_current(OUTPUTS, fit.current_law(OUTPUTS, QUIESCENT, SLOPE, ORDER))
    assert result["quiescent"] == pytest.approx(QUIESCENT, rel=1e-5)
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-5)
    assert result["order"] == pytest.approx(ORDER, rel=1e-4)


def test_current_fit_in_either_order_of_points():
    currents = fit.current_law(OUTPUTS, 2 * QUIESCENT, SLOPE / 2, 3.0)
    forward = fit.fit_current(OUTPUTS, currents)
    backward = fit.fit_current(OUTPUTS[::-1], currents[::-1])
    for result in (forward, backward):
        assert result["quiescent"] == pytest.approx(2 * QUIESCENT, rel=1e-5)
        assert result["slope"] == pytest.approx(SLOPE / 2, rel=1e-5)
        assert result["order"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("function", [fit.fit_gain, fit.fit_current])
def test_fits_refuse_bad_points(function):
    x, y = OUTPUTS, fit.current_law(OUTPUTS, QUIESCENT, SLOPE, ORDER)
    with pytest.raises(ModelError, match="at least 4"):
        function(x[:3], y[:3])
    with pytest.raises(ModelError, match="finite"):
        function(x, np.where(np.arange(len(y)) == 2, np.nan, y))
    with pytest.raises(ModelError, match="positive"):
        function(x, -y)
    with pytest.raises(ModelError, match="differ in length"):
        function(x, y[:-1])


def test_clamp_ratio_from_the_fitted_law():
    current = {"quiescent": QUIESCENT, "slope": SLOPE, "order": ORDER}
    gain = {"gain": GAIN, "saturation": SATURATION, "order": COMPRESSION, "rms_db": 0.0}
    shown = characterise.figures(gain, current | {"rms_pct": 0.0})
    six_dbm = math.sqrt(0.1 * 10 ** 0.6)
    expected = fit.current_law(math.sqrt(0.1), QUIESCENT, SLOPE, ORDER) / fit.current_law(six_dbm, QUIESCENT, SLOPE, ORDER)
    assert shown["clamp_ratio_pct"] == pytest.approx(100 * expected, rel=1e-12)
    assert shown["gain_db"] == pytest.approx(20 * math.log10(GAIN), rel=1e-12)


# HAND-OVER BETWEEN THE BLOCKS

def test_norton_currents_known_answer():
    values, rows = fit.read_table(CASES / "model_driver_known.txt", ["transconductance", "conductance", "susceptance"],
                                  ["step", "emf_v", "current_cos", "current_sin", "voltage_cos", "voltage_sin"])
    handed = fit.norton_currents(rows, values["conductance"], values["susceptance"])
    assert handed == pytest.approx([2e-3, 5e-3], rel=1e-9)
    wrong_sign = fit.norton_currents(rows, -values["conductance"], -values["susceptance"])
    assert not np.allclose(wrong_sign, [2e-3, 5e-3], rtol=0.05)


# COMPARISON

def test_worst_error_in_both_orders():
    assert fit.worst_error([10.0, 11.0, 12.5], [10.0, 10.0, 10.0]) == pytest.approx((25.0, 2))
    assert fit.worst_error([12.5, 11.0, 10.0], [10.0, 10.0, 10.0]) == pytest.approx((25.0, 0))
    assert fit.worst_error([9.0, 10.0], [10.0, 10.0]) == pytest.approx((10.0, 0))
    assert fit.worst_error([10.0, 9.0], [10.0, 10.0]) == pytest.approx((10.0, 1))


def test_worst_error_refuses_bad_currents():
    with pytest.raises(ModelError):
        fit.worst_error([1.0, 2.0], [1.0])
    with pytest.raises(ModelError):
        fit.worst_error([1.0, np.nan], [1.0, 1.0])
    with pytest.raises(ModelError):
        fit.worst_error([1.0, 1.0], [1.0, 0.0])
    with pytest.raises(ModelError):
        fit.worst_error([], [])


def test_points_at_output_powers():
    output = fit.amplitude([-1.5, 1.5, 4.5, 7.5])
    current = 2 * output
    drive = output / 10
    points = fit.at_powers(output, [drive, current], [0, 3, 6])
    for (wanted, at_drive, at_current), power in zip(points, [0, 3, 6]):
        assert wanted == pytest.approx(float(fit.amplitude(power)), rel=1e-12)
        assert at_drive == pytest.approx(wanted / 10, rel=1e-12)
        assert at_current == pytest.approx(2 * wanted, rel=1e-12)


def test_points_need_a_rising_bracketing_staircase():
    with pytest.raises(ModelError, match="does not bracket 6 dBm"):
        fit.at_powers(fit.amplitude([-1.5, 1.5, 4.5, 5.5]), [[1, 2, 3, 4]], [0, 3, 6])
    with pytest.raises(ModelError, match="does not bracket 0 dBm"):
        fit.at_powers(fit.amplitude([0.5, 1.5, 4.5, 7.5]), [[1, 2, 3, 4]], [0, 3, 6])
    with pytest.raises(ModelError, match="do not rise"):
        fit.at_powers(fit.amplitude([-1.5, 4.5, 1.5, 7.5]), [[1, 2, 3, 4]], [0, 3, 6])


# TABLES

def read_stage(name):
    return fit.read_table(CASES / name, ["transimpedance"], ["step", "drive_a", "output_v", "current_a"])


def test_table_known():
    values, rows = read_stage("model_output_stage_known.txt")
    assert values == {"transimpedance": 101.5}
    drive, output, current = fit.columns(rows, "drive_a", "output_v", "current_a")
    assert list(drive) == [0.0003, 0.0025, 0.0045]
    assert list(output) == [0.0304, 0.2555, 0.4684]
    assert list(current) == [0.0059, 0.0085, 0.0132]


@pytest.mark.parametrize("name, message", [
    ("model_output_stage_garbled.txt", "is not a number"),
    ("model_output_stage_nan.txt", "is not a number"),
    ("model_output_stage_short_row.txt", "fields"),
    ("model_output_stage_skipped_step.txt", "out of sequence"),
    ("model_output_stage_no_column.txt", "column current_a is missing"),
    ("model_output_stage_no_value.txt", "no transimpedance"),
    ("model_missing.txt", "missing"),
])
def test_table_faults(name, message):
    with pytest.raises(ModelError, match=message):
        read_stage(name)


def test_model_points():
    rows = fit.read_points(CASES / "model_points_known.txt", 2)
    assert rows.tolist() == [[0.0185, 0.3162, 0.0088], [0.0262, 0.4467, 0.0121]]
    with pytest.raises(ModelError, match="not 3"):
        fit.read_points(CASES / "model_points_known.txt", 3)
    with pytest.raises(ModelError, match="garbled"):
        fit.read_points(CASES / "model_points_garbled.txt", 2)
    with pytest.raises(ModelError, match="missing"):
        fit.read_points(CASES / "model_points_missing.txt", 2)


def test_model_sweep():
    table = fit.read_sweep(CASES / "model_sweep_known.txt")
    assert table.shape == (60, 3)
    assert table[10].tolist() == pytest.approx([0.01, 0.17, 0.0099])
    with pytest.raises(ModelError, match="garbled"):
        fit.read_sweep(CASES / "model_sweep_garbled.txt")
    with pytest.raises(ModelError, match="fewer than 100"):
        fit.read_sweep(CASES / "model_sweep_known.txt", least=100)


def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main([]) == 1
    assert "not set" in capsys.readouterr().err


# COMPILED MODEL

def test_compiled_model_operating_point(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "diabec_pa.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "diabec_pa.va"), "-o", str(osdi)], check=True, capture_output=True)
    gain = {"gain": GAIN, "saturation": SATURATION, "order": COMPRESSION}
    current = {"quiescent": QUIESCENT, "slope": SLOPE, "order": ORDER}
    drive = 0.03
    deck = tmp_path / "point.sp"
    deck.write_text("\n".join([
        "* model operating point", characterise.model_card(gain, current),
        f"vdrive drive 0 {drive}", "n1 drive response supply 0 pa", "vsupply supply 0 1.2",
        ".control", f"pre_osdi {osdi}", "op", "let current = -i(vsupply)", "let response = v(response)",
        "echo \"point drive_v response_v current_a\" > point.txt",
        f"echo \"1 {drive} $&response $&current\" >> point.txt", ".endc", ".end"]) + "\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    (_, response, supply), = fit.read_points(tmp_path / "point.txt", 1)
    expected = fit.rapp(drive, GAIN, SATURATION, COMPRESSION)
    assert response == pytest.approx(expected, rel=1e-6)
    assert supply == pytest.approx(fit.current_law(expected, QUIESCENT, SLOPE, ORDER), rel=1e-6)


def test_stand_in_known_answer():
    values = {"conductance": 2e-3, "susceptance": 2 * math.pi * 24.125e9 * 40e-15,
              "common_conductance": 0.05, "common_susceptance": 2 * math.pi * 48.25e9 * 90e-15}
    card, = characterise.stand_in(values)
    numbers = dict(word.split("=") for word in card.split()[1:])
    assert float(numbers["differential_conductance"]) == pytest.approx(2e-3, rel=1e-9)
    assert float(numbers["differential_capacitance"]) == pytest.approx(40e-15, rel=1e-9)
    assert float(numbers["common_conductance"]) == pytest.approx(0.05, rel=1e-9)
    assert float(numbers["common_capacitance"]) == pytest.approx(90e-15, rel=1e-9)
    with pytest.raises(ModelError, match="common output admittance"):
        characterise.stand_in(values | {"common_susceptance": -0.01})
    with pytest.raises(ModelError, match="differential output admittance"):
        characterise.stand_in(values | {"conductance": -1e-3})


# SIMULATOR LOGS

def test_trim_code_from_the_log(tmp_path):
    for name, expected in (("model_trim_one.log", 5), ("model_trim_none.log", None), ("model_trim_two.log", None)):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(CASES / name, folder / "block.log")
        if expected is None:
            with pytest.raises(ModelError, match="no trim code"):
                characterise.trim_code(folder, "block")
        else:
            assert characterise.trim_code(folder, "block") == expected


def test_spice_run_and_its_failures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    good = characterise.spice(tmp_path, "good", "divider", ["v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".control", "op",
                                                             "let half = v(b)", "echo \"half $&half\" > good.txt", ".endc"])
    assert (good / "good.txt").read_text().split() == ["half", "0.75"]
    with pytest.raises(ModelError, match="the broken run failed"):
        characterise.spice(tmp_path, "broken", "missing vector", ["v1 a 0 1", "r1 a 0 1k", ".control", "op",
                                                                  "let x = v(nowhere)", ".endc"])
    with pytest.raises(ModelError, match="the failed_measure run failed"):
        characterise.spice(tmp_path, "failed_measure", "measure out of range",
                           ["v1 a 0 sin(0 1 1e9)", "r1 a 0 1k", ".control", "tran 10p 1n",
                            "meas tran late avg v(a) from=2n to=3n", ".endc"])
