import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"


def merge(case, tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(case), str(target)], capture_output=True, text=True)
    return done, target


def test_parallel_units_become_one_instance(tmp_path):
    done, target = merge(ROOT / "tests/cases/merge_units.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = target.read_text().splitlines()
    units = [line for line in lines if line.startswith("X1 ")]
    assert len(units) == 1
    assert units[0].endswith("m=3")
    assert "as=4e-12" in units[0] and "ps=2.5e-05" in units[0]
    assert not any(line.startswith(("X2 ", "X3 ")) for line in lines)


def test_other_sizes_nets_and_bipolars_stay_apart(tmp_path):
    done, target = merge(ROOT / "tests/cases/merge_units.spice", tmp_path)
    lines = target.read_text().splitlines()
    assert any(line.startswith("X4 ") and line.endswith("m=1") and "w=5u" in line for line in lines)
    assert any(line.startswith("X5 ") and line.endswith("m=1") for line in lines)
    assert [line for line in lines if "npn13g2" in line] == ["X6 a b vss vss npn13g2 nx=1", "X7 a b vss vss npn13g2 nx=1"]
    assert "Cw0 a vss 1.5e-15" in lines
    assert lines[0] == "* core, extracted by Magic, parallel MOS units merged"


def test_garbled_parameter_fails(tmp_path):
    done, target = merge(ROOT / "tests/cases/merge_garbled.spice", tmp_path)
    assert done.returncode != 0
    assert not target.exists()


@pytest.mark.parametrize("text", ["", "* core, extracted by Magic\nX1 vdd g a vdd sg13_lv_pmos w=10u l=2u\n"])
def test_missing_netlist_fails(tmp_path, text):
    case = tmp_path / "case.spice"
    case.write_text(text)
    done, target = merge(case, tmp_path)
    assert done.returncode != 0
    done, target = merge(tmp_path / "absent.spice", tmp_path)
    assert done.returncode != 0
