import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "plots" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# S-PARAMETER CURVES

def test_curves_known():
    columns = plots.read_curves(CASES / "sheet_curves_known.txt")
    assert columns["frequency"] == [1e9, 20e9, 30e9, 45e9, 60e9]
    assert columns["sdd21_db"][1] == 20.0
    assert columns["sdd11_db"][1] == -5.0
    assert columns["mu_cc"][3] == 1.02


def test_mu_minimum_known():
    columns = plots.read_curves(CASES / "sheet_curves_known.txt")
    assert plots.mu_minimum(columns) == (1.01, 30e9, "mu_dd")


def test_mu_minimum_in_either_mode():
    columns = plots.read_curves(CASES / "sheet_curves_known.txt")
    columns["mu_dd"], columns["mu_cc"] = columns["mu_cc"], columns["mu_dd"]
    assert plots.mu_minimum(columns) == (1.01, 30e9, "mu_cc")


def test_worst_corner_both_orders():
    low, high = (1.0077, 1e9, "mu_dd"), (1.0129, 1e9, "mu_dd")
    assert plots.worst_corner({"ss_cold": low, "ss_hot": high}) == "ss_cold"
    assert plots.worst_corner({"ss_hot": high, "ss_cold": low}) == "ss_cold"
    assert plots.worst_corner({"ss_hot": low, "ss_cold": high}) == "ss_hot"


@pytest.mark.parametrize("name", ["sheet_curves_garbled.txt", "sheet_curves_short.txt",
                                  "sheet_curves_no_mu_cc.txt", "sheet_no_such_file.txt"])
def test_bad_curves_fail(name):
    with pytest.raises(plots.DataError):
        plots.read_curves(CASES / name)


def test_falling_frequency_fails(tmp_path):
    lines = (CASES / "sheet_curves_known.txt").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path = tmp_path / "curves.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.DataError, match="does not rise"):
        plots.read_curves(path)


# TRIM CODE READINGS

def test_dac_known():
    currents, trimmed, at_corner = plots.read_dac(CASES / "sheet_dac_known.log", 5.92)
    assert len(currents) == 16
    assert currents[0] == pytest.approx(4.8, abs=1e-9)
    assert currents[7] == pytest.approx(6.2, abs=1e-9)
    assert currents[15] == pytest.approx(7.8, abs=1e-9)
    assert trimmed == 6
    assert at_corner == pytest.approx(6.0 - 0.025 * 5.92, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("sheet_dac_missing_code.log", "no reading at code 9"),
    ("sheet_dac_repeated_code.log", "code 4 read twice"),
    ("sheet_dac_garbled.log", "is not a number"),
    ("sheet_dac_wrong_condition.log", "not at 27 C"),
    ("sheet_no_such_file.log", "missing"),
    ("sheet_dac_no_corner.log", "no corner reading"),
    ("sheet_dac_garbled_drift.log", "is not a number"),
])
def test_bad_dac_fails(name, message):
    with pytest.raises(plots.DataError, match=message):
        plots.read_dac(CASES / name, 5.92)


def test_command_fails_without_runs(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("Error:")


def test_nominal_known(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* dac bench\n.param code=0 trimming=1\n.csparam dac_nominal = 5.92m\n.end\n")
    assert plots.read_nominal(deck) == pytest.approx(5.92, abs=1e-12)
    deck.write_text("* dac bench\n.csparam dac_nominal = 0.00592\n.end\n")
    assert plots.read_nominal(deck) == pytest.approx(5.92, abs=1e-12)


@pytest.mark.parametrize("text", ["* no nominal\n.end\n", ".csparam dac_nominal = 5.9xm\n",
                                  ".csparam dac_nominal = 5.92m\n.csparam dac_nominal = 5.5m\n",
                                  ".csparam dac_nominal = -5.92m\n"])
def test_bad_nominal_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(plots.DataError):
        plots.read_nominal(deck)
