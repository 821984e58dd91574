import klayout.db as db

# Magic leaves EXTBlock out of an rppd, and the kit's decks need it around the body and heads.
layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and cell.shapes(extblock).is_empty():
        cell.shapes(extblock).insert(db.Region(cell.begin_shapes_rec(poly)).bbox().enlarged(180))
layout.write(gds)
