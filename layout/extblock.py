"""Adds EXTBlock (111/0) over each rppd in a GDS that Magic wrote.

Magic's rppd lacks the EXTBlock layer that the kit's rppd PCell draws over its
pSD; without it the kit's DRC and extraction read the resistor as plain poly.
Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    psd.merged_semantics = False  # shape by shape: a pmos pSD that touches a resistor is not taken
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if polyres.is_empty():
        layout.write(dst)
        return
    block = psd.interacting(polyres)
    if block.count() < polyres.count():
        sys.exit(f"{src}: {polyres.count()} rppd bodies but {block.count()} pSD shapes over them")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
