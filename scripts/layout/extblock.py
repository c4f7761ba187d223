# EXTBlock over rppd resistors

import pathlib
import sys

import klayout.db as db

# Read the raw cell written by Magic
raw, out = sys.argv[1:3]
layout = db.Layout()
layout.read(raw)

# Cover each body and its two poly heads with 0.18 um to spare (Rppd.d).
# Magic writes no EXTBlock, and without it the deck sees no resistor.
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
margin = round(0.18 / layout.dbu)
count = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
    for piece in (bodies + heads).merged().each():
        cell.shapes(extblock).insert(piece.bbox().enlarged(margin, margin))
        count += 1

# Name the top cell after the output file
top = layout.top_cell()
top.name = pathlib.Path(out).stem
layout.write(out)
print(f"extblock: {count} resistor bodies covered in {top.name}")
