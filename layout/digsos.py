#!/usr/bin/env python3
# ============================================================================
# digsos.py                 the section: sos_core on the bias macro
# ============================================================================

from bias import bias
from place import Sheet, ports
from sos_core import sos_core


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The bias macro sits centred under sos_core, with a channel between them.
# Its tails leave its top edge on Metal4 and each climbs to a Metal3 track of
# its own; the tracks are stacked so that no Metal3 rise crosses another
# net's track. The vdd strap of the bias macro turns along the top of the
# channel on Metal4 and rises on Metal5 into both vdd straps of the core.

CHANNEL  = 12.0          # bias top to core bottom
TRACKS   = {"tail1": 2.0, "tailq": 4.0, "tail2": 6.0}   # above the bias top
TAIL     = 0.6
VDD_Y    = 9.0           # vdd run above the bias top
VDD      = 2.0
VSS      = 6.0           # width of the bias macro's vss strap


def digsos(layout):
    sheet = Sheet(layout, "digsos")
    core = sos_core(layout).cell
    supply = bias(layout).cell
    core_pins, bias_pins = ports(core), ports(supply)
    core_box, bias_box = core.dbbox(), supply.dbbox()

    # placements
    shift = -(bias_box.left + bias_box.right) / 2
    top = bias_box.top
    base = top + CHANNEL
    sheet.place(supply, shift, 0)
    sheet.place(core, 0, base - core_box.bottom)
    left, right = core_box.left, core_box.right

    # tails
    for net, rise in TRACKS.items():
        start = bias_pins[net].x + shift
        end = core_pins[net].x
        track = top + rise
        sheet.box("Metal4", start - TAIL / 2, top - 0.5, start + TAIL / 2, track + TAIL / 2)
        sheet.via("Metal3", "Metal4", start, track)
        sheet.box("Metal3", min(start, end) - TAIL / 2, track - TAIL / 2, max(start, end) + TAIL / 2,
                  track + TAIL / 2)
        sheet.box("Metal3", end - TAIL / 2, track - TAIL / 2, end + TAIL / 2, base + 0.5)

    # vss strap up into the core's bottom bus
    x = bias_pins["vss"].x + shift
    sheet.box("Metal4", x - VSS / 2, top - 0.5, x + VSS / 2, base + 1.0)

    # vdd along the channel into both core straps
    x = bias_pins["vdd"].x + shift
    strap = abs(core_pins["vdd"].x)
    sheet.box("Metal4", x - 1.5, top - 0.5, x + 1.5, top + VDD_Y + VDD / 2)
    sheet.box("Metal4", -strap - VDD / 2, top + VDD_Y - VDD / 2, right, top + VDD_Y + VDD / 2)
    for side in (-strap, strap):
        sheet.via("Metal4", "Metal5", side, top + VDD_Y, columns=4, rows=2)
        sheet.box("Metal5", side - VDD, top + VDD_Y - VDD / 2, side + VDD, base + 1.0)

    # pins: signals and vss at the core's sides, vdd at the channel's end, the
    # bias pins and trim lines along the bottom
    for net in ("in", "lp", "bp"):
        point = core_pins[net]
        sheet.label("Metal3", net, point.x, point.y + base - core_box.bottom)
    sheet.label("Metal4", "vss", left + 0.5, base + 0.5)
    sheet.label("Metal4", "vdd", right - 0.5, top + VDD_Y)
    for net in ("if", "iq", "trim3", "trim2", "trim1", "trim0", "trimb3", "trimb2", "trimb1", "trimb0"):
        point = bias_pins[net]
        sheet.label("Metal2", net, point.x + shift, point.y)
    return sheet
