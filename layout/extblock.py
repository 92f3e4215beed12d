import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, which the kit's decks need over the
# whole resistor poly with 0.18 um to spare (Rppd.d).
layout = db.Layout()
layout.read(sys.argv[1])
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
    cell.shapes(extblock).insert(poly.bbox().enlarged(grow, grow))
layout.write(sys.argv[1])
