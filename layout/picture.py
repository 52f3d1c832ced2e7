#!/usr/bin/env python3
# ============================================================================
# picture.py                drawn core cells side by side as PNG
# ============================================================================

# Run with the kit's Python after make layout:
#   $PYTHON_EXE layout/picture.py doc/core_layout.png
#   $PYTHON_EXE layout/picture.py doc/digsos_layout.png digsos
#   $PYTHON_EXE layout/picture.py doc/band4_layout.png band4

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ("wide_ota", "wide_ota_q", "bias_ref", "tail_bank", "node_cap")
GAP = 10.0
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main(arguments):
    if not arguments:
        raise SystemExit("usage: picture.py OUTPUT.png [CELL ...]")
    names = arguments[1:] or LEAVES

    # every cell copied into one sheet, left to right
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("core")
    x = 0.0
    for name in names:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"picture: {path} not found, run make layout first")
        source = db.Layout()
        source.read(str(path))
        copy = sheet.create_cell(name)
        copy.copy_tree(source.top_cell())
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # render with the kit's colours
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell_name = "core"
    view.load_layer_props(str(PROPERTIES))

    # texts hide the drawing at this scale
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = min(1200 / box.width(), 900 / box.height())
    view.save_image(arguments[0], round(scale * box.width()) + 40, round(scale * box.height()) + 40)


if __name__ == "__main__":
    main(sys.argv[1:])
