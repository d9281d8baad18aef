import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

path = globals().get("gds") or sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
# Magic writes rppd without EXTBlock, and without it the resistor is no device.
# The block covers the poly and its contacts 0.18 um wide, as the pSD does.
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and cell.shapes(block).is_empty():
        body = db.Region(cell.shapes(poly)).bbox()
        cell.shapes(block).insert(body.enlarged(180, 180))
layout.write(path)
