"""Latch-up reach of the substrate ties: rule LU.b of the kit's layout rules, table 7.2 Latch-up.

Every part of N+ Activ in the p-well must lie within 20 um of a pSD tie in the p-well. The kit's
KLayout deck passes a whole N+ region as soon as any part of it is in reach, so a tall NMOS with a
tie only at one end passes there; this check takes the rule part by part.

    klayout -zz -r layout/latchup.py -rd gds=FILE [-rd cell=NAME]

Layers and derivations are the kit deck's: N+ Activ is Activ (1/0) not under pSD (14/0) or
nSD:block (7/21); the p-well is the cell's box less NWell (31/0), PWell:block (46/21) and the
edge of DigiSub (60/0); a tie is Activ under pSD in the p-well. The ties grow in 0.5 um steps
with octagon corners, as the deck grows them. Prints each N+ part out of reach and exits 1 if
there is one; a missing or unreadable file, an absent cell or a layout with no Activ exits 1 too.
"""

import sys

import klayout.db as db

REACH_UM = 20.0
STEP_UM = 0.5


def layer(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def far_parts(path, cell_name=""):
    layout = db.Layout()
    layout.read(path)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuntimeError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{path}: {len(tops)} top cells, name one with -rd cell=NAME")
        cell = tops[0]
    activ = layer(layout, cell, 1, 0)
    if activ.is_empty():
        raise RuntimeError(f"{path}: cell {cell.name} has no Activ")
    psd = layer(layout, cell, 14, 0)
    digisub = layer(layout, cell, 60, 0)
    pwell = (db.Region(cell.bbox()) - layer(layout, cell, 31, 0) - layer(layout, cell, 46, 21)
             - (digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))))
    n_active = (activ - (psd + layer(layout, cell, 7, 21))) & pwell
    reach = (activ & psd) & pwell
    step = round(STEP_UM / layout.dbu)
    for _ in range(round(REACH_UM / STEP_UM)):
        reach = reach.sized(step, 2)
    return [part.bbox().to_dtype(layout.dbu) for part in (n_active - reach).each()], cell.name


def main():
    path = globals().get("gds")
    if not path:
        raise RuntimeError("no layout given: -rd gds=FILE")
    parts, name = far_parts(path, globals().get("cell", ""))
    for box in parts:
        centre = box.center()
        print(f"LU.b: N+ Activ at ({centre.x:.2f}, {centre.y:.2f}), box {box}, "
              f"is farther than {REACH_UM:.1f} um from a substrate tie")
    print(f"latch-up reach of {name}: {len(parts)} N+ parts out of reach")
    if parts:
        sys.exit(1)


main()
