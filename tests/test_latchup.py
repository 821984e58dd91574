import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "latchup.py"

# Layers as the kit's deck reads them
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write_case(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("case")
    for (number, datatype), *box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path):
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={path}"],
                          capture_output=True, text=True)


def far_boxes(done):
    return [line for line in done.stdout.splitlines() if line.startswith("LU.b:")]


# A 2 um wide N+ strip from y = 0 to 30 um, a tie 0.5 um under it
STRIP = (ACTIV, 0, 0, 2, 30)
LOW_TIE = [(ACTIV, 0, -1, 2, -0.5), (PSD, -0.1, -1.1, 2.1, -0.4)]
HIGH_TIE = [(ACTIV, 0, 30.5, 2, 31), (PSD, -0.1, 30.4, 2.1, 31.1)]


def test_the_part_beyond_reach_of_a_tie_at_one_end_is_reported(tmp_path):
    done = check(write_case(tmp_path / "low.gds", [STRIP] + LOW_TIE))
    assert done.returncode == 1
    lines = far_boxes(done)
    assert len(lines) == 1
    # the tie's top edge is at -0.5 um, so the strip is out of reach above 19.5 um
    assert "(0,19.5;2,30)" in lines[0]


def test_a_second_tie_at_the_other_end_brings_every_part_in_reach(tmp_path):
    done = check(write_case(tmp_path / "both.gds", [STRIP] + LOW_TIE + HIGH_TIE))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "0 N+ parts out of reach" in done.stdout


def test_either_end_alone_leaves_the_other_end_out(tmp_path):
    low = far_boxes(check(write_case(tmp_path / "low.gds", [STRIP] + LOW_TIE)))
    high = far_boxes(check(write_case(tmp_path / "high.gds", [STRIP] + HIGH_TIE)))
    assert "(0,19.5;2,30)" in low[0]
    assert "(0,0;2,10.5)" in high[0]


def test_a_tie_inside_an_nwell_is_no_substrate_tie(tmp_path):
    well = (NWELL, -1, -2, 3, -0.3)
    done = check(write_case(tmp_path / "well.gds", [STRIP, well] + LOW_TIE))
    assert done.returncode == 1
    assert "(0,0;2,30)" in far_boxes(done)[0]


def test_n_activ_inside_an_nwell_is_not_judged(tmp_path):
    done = check(write_case(tmp_path / "ntap.gds", [STRIP, (NWELL, -1, -1, 3, 31)] + HIGH_TIE))
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("make", [
    lambda tmp: tmp / "absent.gds",
    lambda tmp: (tmp / "garbled.gds").write_text("not a layout\n") and tmp / "garbled.gds",
    lambda tmp: write_case(tmp / "empty.gds", [(PSD, 0, 0, 1, 1)]),
])
def test_a_missing_garbled_or_empty_layout_fails(tmp_path, make):
    done = check(make(tmp_path))
    assert done.returncode != 0
    assert "out of reach" not in done.stdout


def test_no_layout_given_fails():
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
