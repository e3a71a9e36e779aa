"""Small PNG views of the drawn cells and the core floorplan, for doc/.

Renders each GDS with the kit's KLayout layer colours; the images are made from
the layout by `make pngs` and committed (they are the only layout output that is).
Usage: $PYTHON_EXE layout/png.py OUT.png IN.gds [WIDTH]
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# fill and marker layers that hide the devices in a small picture
HIDDEN = {(189, 4), (44, 0), (111, 0), (28, 0), (52, 0), (128, 0), (14, 0), (7, 0)}


def main(out, gds, width=800):
    if not Path(gds).is_file():
        sys.exit(f"no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LYP))
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) not in HIDDEN and not layout.cell(view.cellview(0).cell_index).bbox_per_layer(props.layer_index()).empty()
        iterator.next()
    view.max_hier()
    box = layout.cell(view.cellview(0).cell_index).dbbox().enlarged(2.0, 2.0)
    # width is the longer side: a tall cell is drawn as wide as it fits, not taller than width
    if box.height() > box.width():
        width, height = max(int(width * box.width() / box.height()), 60), width
    else:
        height = max(int(width * box.height() / box.width()), 60)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(out, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: png.py OUT.png IN.gds [WIDTH]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
