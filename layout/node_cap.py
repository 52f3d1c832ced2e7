#!/usr/bin/env python3
# ============================================================================
# node_cap.py               split node capacitor of eight cap_cmim units
# ============================================================================

# Drawn by layout/draw_core.py.

from place import Sheet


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

    # substrate ties on vss under the upper rail
    tie = sheet.pcell("ptap1")
    for x in (1.0, width / 2, width - 1.0):
        sheet.place(tie, x - 0.39, high_bus + BUS / 2 - 0.39)
        sheet.via("Metal1", "Metal4", x, high_bus + BUS / 2, columns=2, rows=2)
    return sheet

