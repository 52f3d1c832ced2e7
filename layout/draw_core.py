#!/usr/bin/env python3
# ============================================================================
# draw_core.py              DIGSOS core cells from the kit's PCells
# ============================================================================

# Run with the kit's Python: $PYTHON_EXE layout/draw_core.py [CELL ...]
# Writes build/layout/CELL.gds for each leaf block. Sizes come from
# spice/cells.py, which also types out the schematics.

import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout"

# kit PCells outside the GUI
sys.modules["pya"] = db
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python"), str(ROOT / "spice")]
import sg13g2_pycell_lib  # noqa: E402,F401
import cells  # noqa: E402

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# name: (layer, datatype); labels use datatype 25 on the same layer
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "NWell":     (31, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
LABEL = 25


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def pcell(self, name, **parameters):
        # one variant a parameter set, drawn once
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, master, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(master.cell_index(), transform))
        return master.dbbox().transformed(transform)

    def box(self, layer, left, bottom, right, top):
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def wire(self, layer, points, width):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
        master = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                            vt1_columns=top_columns, vt1_rows=top_rows,
                            vt2_columns=top_columns, vt2_rows=top_rows)
        return self.place(master, x, y)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer, LABEL)).insert(db.DText(text, x, y))

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        keep = [self.cell.cell_index()]
        writer = db.SaveLayoutOptions()
        writer.add_cell(self.cell.cell_index())
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path), writer)
        return path, keep


# ----------------------------------------------------------------------------
# Node capacitor
# ----------------------------------------------------------------------------

CAP_SIDE = 28.82         # unit MIM side, as in spice/node_cap.spice
CAP_PITCH = 34.0         # room for the rail straps between units
CAP_ROWS = ("DSSD", "SDDS")
BUS = 3.0                # Metal4 rail and TopMetal2 signal width
STRAP = 2.0


def node_cap(layout):
    sheet = Sheet(layout, "node_cap")
    unit = sheet.pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    width = CAP_PITCH * len(CAP_ROWS[0])
    height = CAP_PITCH * len(CAP_ROWS)
    low_bus = -BUS - 4.0
    high_bus = height + 4.0

    # rails below and above the array
    sheet.box("Metal4", -2, low_bus, width, low_bus + BUS)
    sheet.box("Metal4", -2, high_bus, width, high_bus + BUS)
    sheet.label("Metal4", "vdd", 1, low_bus + BUS / 2)
    sheet.label("Metal4", "vss", 1, high_bus + BUS / 2)

    for row, pattern in enumerate(CAP_ROWS):
        for column, rail in enumerate(pattern):
            x = column * CAP_PITCH
            y = row * CAP_PITCH
            sheet.place(unit, x, y)

            # bottom plate to its rail on Metal4
            # Straps to the far rail pass under the other row's plates, so
            # VDD and VSS straps of one column keep apart in x.
            strap_x = x + (4.0 if rail == "D" else CAP_SIDE - 4.0)
            plate_y = y + CAP_SIDE / 2
            sheet.via("Metal4", "Metal5", strap_x, plate_y, columns=3, rows=3)
            if rail == "D":
                sheet.box("Metal4", strap_x - STRAP / 2, low_bus, strap_x + STRAP / 2, plate_y + 0.5)
            else:
                sheet.box("Metal4", strap_x - STRAP / 2, plate_y - 0.5, strap_x + STRAP / 2, high_bus + BUS)

            # top plate to the signal on TopMetal2
            sheet.via("TopMetal1", "TopMetal2", x + CAP_SIDE / 2, plate_y, top_columns=2, top_rows=2)

    # signal rows joined at the right
    for row in range(len(CAP_ROWS)):
        plate_y = row * CAP_PITCH + CAP_SIDE / 2
        sheet.box("TopMetal2", -1, plate_y - BUS / 2, width + 4, plate_y + BUS / 2)
    sheet.box("TopMetal2", width + 4 - BUS, CAP_SIDE / 2 - BUS / 2, width + 4, CAP_PITCH + CAP_SIDE / 2 + BUS / 2)
    sheet.label("TopMetal2", "out", width + 4 - BUS / 2, CAP_PITCH / 2 + CAP_SIDE / 2)
    return sheet


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

DRAWERS = {"node_cap": node_cap}


def main(arguments):
    names = arguments or list(DRAWERS)
    for name in names:
        if name not in DRAWERS:
            raise SystemExit(f"draw_core: no cell {name}")

        # Every cell gets a layout of its own, so PCell variants are not shared.
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = DRAWERS[name](layout)
        path, _ = sheet.write(OUTPUT)
        print(f"{name}: {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
