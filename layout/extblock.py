import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), so LVS would see no resistor there.
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        area = db.Region(cell.begin_shapes_rec(poly)).bbox()
        if area.empty():
            sys.exit(f"{cell.name} holds no GatPoly")
        cell.shapes(block).insert(area.enlarged(grow, grow))
layout.write(target)
