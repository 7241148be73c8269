"""Add EXTBlock over every rppd bar, which Magic's GDS leaves out."""
import sys

import klayout.db as db

PSD = (14, 0)
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
marker = layout.layer(*POLY_RES)
block = layout.layer(*EXTBLOCK)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or cell.shapes(marker).is_empty():
        continue
    for shape in cell.shapes(psd).each():
        cell.shapes(block).insert(shape.polygon)
        count += 1
if count == 0:
    sys.exit(f"extblock: no rppd bar found in {path}")
layout.write(path)
print(f"extblock: {count} rppd cells covered in {path}")
