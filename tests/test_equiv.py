import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CIRCUIT = ROOT / "circuits" / "bias_ctrl.sp"
sys.path.insert(0, str(ROOT / "flow"))
import equiv  # noqa: E402

SLOW_LIB = equiv.KIT_CELLS / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"


@pytest.fixture(scope="module")
def kit():
    pins = equiv.spice_pins((equiv.KIT_CELLS / "spice" / "sg13g2_stdcell.spice").read_text())
    models = equiv.verilog_models((equiv.KIT_CELLS / "verilog" / "sg13g2_stdcell.v").read_text())
    return pins, {name: model["directions"] for name, model in models.items()}


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    """The RTL through a plain Yosys synthesis onto the kit's cells, without place and route."""
    work = tmp_path_factory.mktemp("synth")
    netlist = work / "bias_ctrl.v"
    script = (f"read_verilog -sv {ROOT / 'rtl' / 'bias_ctrl.sv'}; synth -flatten -top bias_ctrl; "
              f"abc -liberty {SLOW_LIB}; opt_clean; write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, cwd=work)
    return netlist


def check(spice, gates, tmp_path, capsys):
    status = equiv.main([str(spice), str(gates), "--work", str(tmp_path / "equiv")])
    return status, capsys.readouterr()


# CONVERTER

def test_cells_and_loads_read(kit):
    circuit = equiv.read_subcircuit(CIRCUIT.read_text(), "bias_ctrl", *kit)
    assert len(circuit.cells) == 10
    assert len(circuit.loads) == 10
    assert ("xand2", "sg13g2_and2_1", {"X": "sel[2]", "A": "trim[2]", "B": "trim[2]", "VDD": "vdd", "VSS": "vss"}) \
        in circuit.cells


def test_structural_verilog(kit):
    text = equiv.to_verilog(equiv.read_subcircuit(CIRCUIT.read_text(), "bias_ctrl", *kit), kit[1])
    assert "  output [3:0] sel;" in text
    assert "  input [3:0] trim;" in text
    assert "  sg13g2_nor2_2 xnor3 (.Y(selb[3]), .A(trim[3]), .B(trim[3]));" in text
    assert "  sg13g2_and2_1 xand0 (.X(sel[0]), .A(trim[0]), .B(trim[0]));" in text
    assert "vdd" not in text


@pytest.mark.parametrize("case, message", [
    ("bias_ctrl_garbled.sp", "sg13g2_nor2_1 takes 5 nets"),
    ("bias_ctrl_unknown_cell.sp", "unknown cell sg13g2_and2_7"),
    ("bias_ctrl_transistor.sp", "not a cell instance"),
])
def test_bad_lines_fail(kit, case, message):
    with pytest.raises(equiv.NetlistError, match=message):
        equiv.read_subcircuit((CASES / case).read_text(), "bias_ctrl", *kit)


def test_cell_on_wrong_supply_fails(kit):
    text = CIRCUIT.read_text().replace("xand1 sel[1] trim[1] trim[1] vdd vss", "xand1 sel[1] trim[1] trim[1] vss vdd")
    assert text != CIRCUIT.read_text()
    with pytest.raises(equiv.NetlistError, match="VDD on vss"):
        equiv.read_subcircuit(text, "bias_ctrl", *kit)


def test_two_drivers_fail(kit):
    text = CIRCUIT.read_text().replace("xinv_drv drv_off en", "xinv_drv shunt en")
    assert text != CIRCUIT.read_text()
    with pytest.raises(equiv.NetlistError, match="more than one cell: shunt"):
        equiv.to_verilog(equiv.read_subcircuit(text, "bias_ctrl", *kit), kit[1])


def test_missing_subcircuit_and_end_fail(kit):
    with pytest.raises(equiv.NetlistError, match="no subcircuit"):
        equiv.read_subcircuit(CIRCUIT.read_text(), "nokit_ctrl", *kit)
    with pytest.raises(equiv.NetlistError, match="no .ends"):
        equiv.read_subcircuit(CIRCUIT.read_text().replace(".ends", "*"), "bias_ctrl", *kit)


# SHUNT AND DRIVER DISABLE

def test_shunt_and_drv_off_interchangeable(kit):
    circuit = equiv.read_subcircuit(CIRCUIT.read_text(), "bias_ctrl", *kit)
    assert equiv.interchangeable_outputs(circuit, kit[1]) == [("shunt", "drv_off")]


def test_changed_drv_off_not_interchangeable(kit):
    circuit = equiv.read_subcircuit((CASES / "bias_ctrl_drv_off_buffered.sp").read_text(), "bias_ctrl", *kit)
    assert equiv.interchangeable_outputs(circuit, kit[1]) == []


# PROOF AGAINST A SYNTHESIS OF THE RTL

def test_circuit_equals_rtl(gates, tmp_path, capsys):
    status, output = check(CIRCUIT, gates, tmp_path, capsys)
    assert status == 0, output.err
    assert "equivalence_differences = 0" in output.out
    assert "interchangeable: shunt and drv_off" in output.out


# An or2 with both inputs on trim[2] is the same logic as the and2 it replaces, so the proof finds
# sel equal. Only its lower switching threshold differs, and that loses the overlap of the bit's two
# switches at a mid-level trim input. The case stays as a known miss of the gate-level check.
@pytest.mark.xfail(strict=True, reason="a tied-input or2 for an and2 changes the threshold, not the logic")
def test_or_made_and_differs(gates, tmp_path, capsys):
    status, output = check(CASES / "bias_ctrl_or_as_and.sp", gates, tmp_path, capsys)
    assert status == 1
    assert "sel: DIFFERS" in output.out
    assert "selb: equal" in output.out
    assert "equivalence_differences = 1" in output.out


def test_tied_input_on_neighbour_differs(gates, tmp_path, capsys):
    status, output = check(CASES / "bias_ctrl_tied_to_neighbour.sp", gates, tmp_path, capsys)
    assert status == 1
    assert "selb: DIFFERS" in output.out
    assert "sel: equal" in output.out
    assert "equivalence_differences = 1" in output.out


def test_inverted_output_differs(gates, tmp_path, capsys):
    status, output = check(CASES / "bias_ctrl_drv_off_buffered.sp", gates, tmp_path, capsys)
    assert status == 1
    assert "drv_off: DIFFERS" in output.out
    assert "shunt: equal" in output.out


def test_missing_output_fails(gates, tmp_path, capsys):
    text = gates.read_text().replace("output drv_off;", "wire drv_off;")
    assert text != gates.read_text()
    broken = tmp_path / "broken.v"
    broken.write_text(text)
    status, output = check(CIRCUIT, broken, tmp_path, capsys)
    assert status == 2
    assert "equivalence_differences" not in output.out


def test_garbled_netlist_fails(gates, tmp_path, capsys):
    status, output = check(CASES / "bias_ctrl_garbled.sp", gates, tmp_path, capsys)
    assert status == 2
    assert "takes 5 nets" in output.err
