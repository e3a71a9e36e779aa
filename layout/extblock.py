"""Adds EXTBlock (111/0) over each rppd in a GDS that Magic wrote.

Magic's rppd lacks the EXTBlock layer that the kit's rppd PCell draws; without it
the kit's DRC and extraction read the resistor as plain poly. EXTBlock goes over
the resistor's poly (body and contact heads) grown by 0.18 um (rule Rppd.d), and
so stays off a guard ring's contacts, which rule Rppd.c would otherwise count as
the resistor's own.
Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 180  # nm, Rppd.d


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if polyres.is_empty():
        layout.write(dst)
        return
    block = (poly.interacting(polyres) + polyres).merged()
    if block.count() < polyres.count():
        sys.exit(f"{src}: {polyres.count()} rppd bodies but {block.count()} resistors")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.sized(ENCLOSURE))
    layout.write(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
