"""Finish the core GDS: EXTBlock over the rppd bars, and the op-amp and network apart."""
import os
import sys

import klayout.db as db

PSD = (14, 0)
POLY_RES = (128, 0)
EXTBLOCK = (111, 0)
PARTS = ("opamp", "core_net")


def main(path):
    layout = db.Layout()
    layout.read(path)

    # Magic writes rppd without EXTBlock: cover each bar's implant outline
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
        sys.exit(f"finish_gds: no rppd bar found in {path}")
    layout.write(path)
    print(f"finish_gds: {count} rppd cells covered in {path}")

    # write each part with its own subtree, for its own extraction
    folder = os.path.dirname(path)
    for name in PARTS:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"finish_gds: no cell {name} in {path}")
        part = db.Layout()
        part.dbu = layout.dbu
        target = part.create_cell(name)
        target.copy_tree(cell)
        out = os.path.join(folder, f"{name}.gds")
        part.write(out)
        print(f"finish_gds: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1])
