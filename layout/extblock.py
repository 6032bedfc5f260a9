"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region(cell.begin_shapes_rec(poly)).bbox().enlarged(margin, margin)
        cell.shapes(extblock).insert(body)
    layout.write(path)
