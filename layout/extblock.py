"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, as the kit's PCell draws it."""

import sys

import klayout.db as db

path, top = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
if not layout.has_cell(top):
    sys.exit(f"{path} has no cell {top}")

polyres, psd, salblock, extblock = (layout.layer(number, 0) for number in (128, 14, 28, 111))
bodies = 0
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(polyres))
    if resistors.is_empty():
        continue
    cover = (db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))).merged().interacting(resistors)
    cell.shapes(extblock).insert(cover)
    bodies += resistors.count()

# Every resistor is counted through the hierarchy, so that a cell that lost its body shows
placed = sum(1 for _ in layout.cell(top).begin_shapes_rec(polyres).each())
if placed == 0:
    sys.exit(f"{path}: {top} holds no rppd body (128/0)")
layout.write(path)
print(f"{top}: EXTBlock over {placed} rppd bodies")
