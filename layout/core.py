"""The core's floorplan: places the drawn cells and reports the lengths of the core's nets.

Reads build/layout/{modvcc,eres,cpair}.gds, places two modvcc, four eres and the
capacitor pair as netlist/core.spice connects them, writes build/layout/core.gds,
and for each net between the cells (n1, n2, n3, x1, x2) prints the length of a
route through its pins (half the perimeter of their bounding box, which is the
rectilinear Steiner length for up to three pins) and the capacitance of that
length of 0.4 um metal3 over substrate, from the area and fringe values in the
kit's Magic extraction tech. netlist/core.spice takes its wire loads from here.
Usage: $PYTHON_EXE layout/core.py [BUILD]   (default build/layout)
"""
import re
import sys
from pathlib import Path

# klayout.db is imported where the layout is read: the route and capacitance functions are
# tested with a Python that has no KLayout module


PDK_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
WIRE_UM = 0.4       # width of a core route on metal3
GAP = 12.0          # um between cells: room for the routes

# instance: (cell, core net of each port that is a core net); from netlist/core.spice
CONNECT = {
    "xdvcc1": ("modvcc", {"y1": "n2", "y2": "n3", "x": "x1", "zp1": "n1"}),
    "xdvcc2": ("modvcc", {"y1": "n1", "x": "x2", "zp1": "n3", "zn1": "n2"}),
    "xr1": ("eres", {"a": "x1"}),
    "xr2": ("eres", {"a": "x2"}),
    "xr3a": ("eres", {"a": "n3"}),
    "xr3b": ("eres", {"a": "n3"}),
    "xc": ("cpair", {"n1": "n1", "n2": "n2"}),
}
NETS = ["n1", "n2", "n3", "x1", "x2"]


def metal3_af_per_um(text):
    """Capacitance of a WIRE_UM wide metal3 line to substrate, aF per um, from the extraction tech's text."""
    area = re.search(r"defaultareacap\s+allm3\s+metal3\s+([0-9.]+)", text)
    fringe = re.search(r"defaultperimeter\s+allm3\s+metal3\s+([0-9.]+)", text)
    if not area or not fringe:
        sys.exit(f"no metal3 area or perimeter capacitance in {PDK_TECH}")
    return WIRE_UM * float(area[1]) + 2 * float(fringe[1])


def floorplan(sizes):
    """Lower-left corner and orientation of each instance, from the cells' sizes (um).

    modvcc has its z outputs on its left edge, its y and ref inputs on its top edge and x on
    its right edge. The capacitor pair, mirrored so that n1 and n2 leave on its right edge,
    faces a column of the two modvcc, whose outputs face it; modvcc 2 is flipped upside down
    so that the two cells' inputs meet in the gap between them. Each x resistor sits at its
    modvcc's x, and the two r3 halves above the pair, between the n3 pins of both modvcc.
    R0 keeps a cell as drawn, MY mirrors it left to right, MX top to bottom.
    """
    wm, hm = sizes["modvcc"]
    wc, hc = sizes["cpair"]
    we, he = sizes["eres"]
    xm = wc + GAP
    return {
        "xc": (0.0, 0.0, "MY"),
        "xdvcc1": (xm, 0.0, "R0"),
        "xdvcc2": (xm, hm + GAP, "MX"),
        "xr1": (xm + wm + GAP, hm / 2 - he / 2, "R0"),
        "xr2": (xm + wm + GAP, hm + GAP + hm / 2 - he / 2, "R0"),
        "xr3a": (wc - we, hc + GAP, "R0"),
        "xr3b": (wc - we, hc + 2 * GAP + he, "R0"),
    }


def transform(box, x, y, orientation):
    import klayout.db as db

    """The transformation that puts a cell's box at (x, y) in the given orientation."""
    if orientation == "MY":
        return db.DCplxTrans(1, 180, True, db.DVector(x + box.right, y - box.bottom))
    if orientation == "MX":
        return db.DCplxTrans(1, 0, True, db.DVector(x - box.left, y + box.top))
    return db.DCplxTrans(1, 0, False, db.DVector(x - box.left, y - box.bottom))


def route_length(points):
    """Length (um) of a rectilinear route through the pins: half the perimeter of their bounding box."""
    if len(points) < 2:
        sys.exit(f"a net needs two pins, not {len(points)}")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def ports(layout, cell):
    """Port name -> list of (x, y) um of the texts in the cell's own top level."""
    found = {}
    for index in layout.layer_indices():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def main(build, pdk_root):
    import klayout.db as db
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    cells, pins, sizes = {}, {}, {}
    for name in ("modvcc", "eres", "cpair"):
        source = db.Layout()
        source.read(str(Path(build) / f"{name}.gds"))
        box = source.top_cell().dbbox()
        cell = core.create_cell(name)
        cell.copy_tree(source.top_cell())
        cells[name] = (cell, box)
        sizes[name] = (box.width(), box.height())
        pins[name] = ports(source, source.top_cell())
    place = floorplan(sizes)
    where = {net: [] for net in NETS}
    for inst, (cellname, nets) in CONNECT.items():
        cell, box = cells[cellname]
        trans = transform(box, *place[inst])
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for port, net in nets.items():
            if port not in pins[cellname]:
                sys.exit(f"{cellname}.gds has no port text {port}")
            px, py = pins[cellname][port][0]
            point = trans * db.DPoint(px, py)
            where[net].append((inst, port, point.x, point.y))
    out = Path(build) / "core.gds"
    core.write(str(out))
    per_um = metal3_af_per_um((Path(pdk_root) / PDK_TECH).read_text())
    bbox = top.dbbox()
    print(f"core floorplan: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2 ({out})")
    print(f"metal3 route {WIRE_UM} um wide: {per_um:.1f} aF/um to substrate (kit's Magic extraction tech)")
    for net in NETS:
        length = route_length([(x, y) for _, _, x, y in where[net]])
        pinlist = " ".join(f"{inst}.{port}" for inst, port, _, _ in where[net])
        print(f"net {net}: {len(where[net])} pins ({pinlist}), {length:.1f} um, {length * per_um / 1000:.1f} fF")


if __name__ == "__main__":
    import os
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout", os.environ.get("PDK_ROOT", "/opt/pdk"))
