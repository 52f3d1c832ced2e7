#!/usr/bin/env python3
# ============================================================================
# draw_core.py              DIGSOS drawn cells and macros
# ============================================================================

# Run with the kit's Python: $PYTHON_EXE layout/draw_core.py [CELL ...]
# Writes build/layout/CELL.gds for each drawn cell. Each cell or macro is
# drawn by a file of its own from the helpers in place.py, the leaves with
# their sizes from spice/cells.py. A macro draws its leaves into its own
# layout and places them.

import importlib
import sys

import klayout.db as db

from place import OUTPUT, ROOT


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# cell: module that draws it, leaves first
DRAWERS = {
    "wide_ota":   "wide_ota",
    "wide_ota_q": "wide_ota",
    "bias_ref":   "bias_ref",
    "bias_ref2":  "bias_ref",
    "tail_bank":  "tail_bank",
    "node_cap":   "node_cap",
    "sos_core":   "sos_core",
    "bias":       "bias",
    "bias2":      "bias2",
    "band4":      "band4",
    "digsos":     "digsos",
}


def main(arguments):
    names = arguments or list(DRAWERS)
    for name in names:
        if name not in DRAWERS:
            raise SystemExit(f"draw_core: no cell {name}")

        # Every cell gets a layout of its own, so PCell variants are not shared.
        layout = db.Layout()
        layout.dbu = 0.001
        draw = getattr(importlib.import_module(DRAWERS[name]), name)
        sheet = draw(layout)
        path = sheet.write(OUTPUT)
        box = sheet.cell.dbbox()
        print(f"{name}: {path.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
