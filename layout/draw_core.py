#!/usr/bin/env python3
# ============================================================================
# draw_core.py              DIGSOS drawn cells and macros
# ============================================================================

# Run with the kit's Python: $PYTHON_EXE layout/draw_core.py [CELL ...]
# Writes build/layout/CELL.gds for each drawn cell. Each cell is drawn by a
# file of its own (wide_ota.py, bias_ref.py, tail_bank.py, node_cap.py) from
# the helpers in place.py, with its sizes from spice/cells.py.

import sys

import klayout.db as db

from place import OUTPUT, ROOT
from bias_ref import bias_ref
from node_cap import node_cap
from tail_bank import tail_bank
from wide_ota import wide_ota, wide_ota_q


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

DRAWERS = {
    "wide_ota":   wide_ota,
    "wide_ota_q": wide_ota_q,
    "bias_ref":   bias_ref,
    "tail_bank":  tail_bank,
    "node_cap":   node_cap,
}


def main(arguments):
    names = arguments or list(DRAWERS)
    for name in names:
        if name not in DRAWERS:
            raise SystemExit(f"draw_core: no cell {name}")

        # Every cell gets a layout of its own, so PCell variants are not shared.
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = DRAWERS[name](layout)
        path = sheet.write(OUTPUT)
        box = sheet.cell.dbbox()
        print(f"{name}: {path.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
