import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0), and without it neither the
# DRC deck nor the extraction sees a resistor. Each rppd cell gets the layer
# over its poly grown by 0.18 um, as the kit's own Magic output rules intend.
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        outline = cell.dbbox_per_layer(poly).to_itype(layout.dbu).enlarged(grow, grow)
        cell.shapes(extblock).insert(outline)
layout.write(sys.argv[1])
