#!/usr/bin/env python3
# ============================================================================
# sos_core.py               signal path macro: two integrators and OTAQ
# ============================================================================

# Drawn by layout/draw_core.py; the netlist is spice/sos_core.spice.

import node_cap
import wide_ota
from place import Sheet, ports


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Origin on the axis at the bottom edge, as in the leaves. Two columns, node
# cap over its OTA: integrator 1 on the left, integrator 2 on the right with
# its cap and OTA mirrored, and OTAQ on the axis between the OTAs. The caps'
# out straps face each other at the axis, so BP and LP come down side by side
# and run out to their OTAs as mirror images of one length, and the three
# tails drop straight to the bottom edge, one track's length each.

# Layers: Metal2 port tracks in the OTAs, Metal3 vertical drops and the edge
# pins in, lp and bp, Metal4 signal trunks over the OTAs and the supply buses
# (vss along the bottom edge and up both sides to the caps' top rails, vdd
# between the OTA row and the caps), Metal5 the two vdd straps down to the
# bottom edge, TopMetal2 the caps' out straps carried down over the vdd bus.

OTA_GAP  = 6.0           # between OTAs, room for a vdd strap on Metal5
CAP_GAP  = 6.0           # between the caps' out straps
OTA_Y    = 3.0           # OTA row above the vss bus
ROW_GAP  = 1.0           # OTA top to cap bottom
SIDE     = 2.0           # cap edge to the vss side strap
STRAP    = 4.0           # vss side straps and vdd straps
RAIL_VIA = 4.0           # pitch of the Metal1 to Metal4 stacks on the OTA rails

DROP     = 0.3           # Metal3 drops
PIN      = 0.4           # Metal3 pins
TRUNK    = 0.5           # Metal4 trunks
BP_Y     = 40.0          # BP trunk, over the OTAs' PMOS mirror rows
LP_Y     = 42.5          # LP trunk
BP_PIN_X = 110.0         # BP trunk down to its pin, past the LP drop


# ----------------------------------------------------------------------------
# Signal path macro
# ----------------------------------------------------------------------------

def sos_core(layout):
    sheet = Sheet(layout, "sos_core")
    ota = wide_ota.wide_ota(layout).cell
    otaq = wide_ota.wide_ota_q(layout).cell
    cap = node_cap.node_cap(layout).cell
    pin = ports(ota)                             # tracks are alike in both OTAs
    ota_box, otaq_box, cap_box = ota.dbbox(), otaq.dbbox(), cap.dbbox()

    # placements
    c1 = -(otaq_box.right + OTA_GAP - ota_box.left)
    c2 = -c1
    sheet.place(ota, c1, OTA_Y)
    sheet.place(otaq, 0, OTA_Y)
    sheet.place(ota, c2, OTA_Y, rotation=180, mirror=True)
    cap_y = OTA_Y + ota_box.top + ROW_GAP - cap_box.bottom
    cap_x = CAP_GAP / 2 + cap_box.right
    sheet.place(cap, -cap_x, cap_y)
    sheet.place(cap, cap_x, cap_y, rotation=180, mirror=True)
    edge = cap_x - cap_box.left + SIDE + STRAP   # half width of the macro
    top = cap_y + cap_box.top

    out_y, tail_y, inp_y, inn_y = (OTA_Y + pin[net].y for net in ("out", "tail", "inp", "inn"))

    def drop(x, low, high, taps, trunk=None):
        """Metal3 drop at x with Metal2 vias at taps and a Metal4 via at trunk."""
        sheet.wire("Metal3", [(x, low), (x, high)], DROP)
        for y in taps:
            sheet.via("Metal2", "Metal3", x, y)
        if trunk is not None:
            sheet.via("Metal3", "Metal4", x, trunk)

    # BP to cap 1, OTA1 out and inn, OTAQ out and inp, OTA2 inp
    # Drops sit 2 um or more off each OTA's axis, clear of its pm riser.
    bp_cap = -cap_x + ports(cap)["out"].x
    sheet.wire("Metal4", [(c1 + 2, BP_Y), (BP_PIN_X, BP_Y)], TRUNK)
    drop(c1 + 2, out_y, BP_Y, (out_y, inn_y), BP_Y)
    drop(-8.0, out_y, BP_Y, (out_y, inp_y), BP_Y)
    drop(c2 - 6, inp_y, BP_Y, (inp_y,), BP_Y)
    cap_drop(sheet, cap_y, bp_cap, BP_Y)
    sheet.via("Metal3", "Metal4", BP_PIN_X, BP_Y)
    sheet.box("Metal3", BP_PIN_X - PIN / 2, BP_Y - PIN / 2, edge, BP_Y + PIN / 2)

    # LP to cap 2, OTA2 out and inn, OTAQ inn
    # lp leaves at the height of in, so that a core abutted on the right
    # (band4) takes this lp as its in.
    sheet.wire("Metal4", [(-bp_cap, LP_Y), (c2 - 2, LP_Y)], TRUNK)
    drop(c2 - 2, out_y, LP_Y, (out_y, inn_y), LP_Y)
    drop(8.0, inn_y, LP_Y, (inn_y,), LP_Y)
    cap_drop(sheet, cap_y, -bp_cap, LP_Y)
    sheet.box("Metal3", c2 - 2, inp_y - PIN / 2, edge, inp_y + PIN / 2)

    # in and the tails
    sheet.box("Metal3", -edge, inp_y - PIN / 2, c1 - 6, inp_y + PIN / 2)
    sheet.via("Metal2", "Metal3", c1 - 6, inp_y)
    tails = {"tail1": c1 - 10, "tailq": 0.0, "tail2": c2 + 10}
    for x in tails.values():
        sheet.box("Metal3", x - DROP / 2, 0, x + DROP / 2, tail_y)
        sheet.via("Metal2", "Metal3", x, tail_y)

    # vss bus along the bottom and up both sides
    vss_top = OTA_Y + wide_ota.OTA_RAIL
    sheet.box("Metal4", -edge, 0, edge, vss_top)
    for side in (-1, 1):
        sheet.box("Metal4", side * edge, 0, side * (edge - STRAP), top)
        sheet.box("Metal4", side * edge, top - node_cap.BUS, side * (cap_x - cap_box.left), top)
    rail_vias(sheet, OTA_Y + 0.4, ((c1, 32), (0, 50), (c2, 32)), skip=tails.values())

    # vdd bus between the OTAs and the caps
    vdd_low = OTA_Y + pin["vdd"].y - wide_ota.OTA_VDD_RAIL / 2
    vdd_high = cap_y + cap_box.bottom + node_cap.BUS
    sheet.box("Metal4", -(cap_x - cap_box.left), vdd_low, cap_x - cap_box.left, vdd_high)
    rail_vias(sheet, OTA_Y + pin["vdd"].y, ((c1, 32), (0, 50), (c2, 32)))
    strap_x = otaq_box.right + OTA_GAP / 2
    strap_top = cap_y + cap_box.bottom - ROW_GAP
    for x in (-strap_x, strap_x):
        sheet.box("Metal5", x - STRAP / 2, 0, x + STRAP / 2, strap_top)
        sheet.via("Metal4", "Metal5", x, (vdd_low + strap_top) / 2, columns=5, rows=4)

    # pins
    sheet.label("Metal3", "in", -edge + 0.5, inp_y)
    sheet.label("Metal3", "lp", edge - 0.5, inp_y)
    sheet.label("Metal3", "bp", edge - 0.5, BP_Y)
    for name, x in tails.items():
        sheet.label("Metal3", name, x, 0.5)
    sheet.label("Metal5", "vdd", -strap_x, 0.5)
    sheet.label("Metal5", "vdd", strap_x, 0.5)
    sheet.label("Metal4", "vss", -edge + STRAP / 2, 0.5)
    sheet.label("Metal4", "vss", edge - STRAP / 2, 0.5)
    return sheet


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def cap_drop(sheet, cap_y, x, trunk):
    """The cap's TopMetal2 out strap carried down to a Metal4 trunk."""
    sheet.box("TopMetal2", x - 1.5, trunk - 1.0, x + 1.5, cap_y + 20.0)
    sheet.via("Metal4", "TopMetal2", x, trunk)


def rail_vias(sheet, y, centres, skip=()):
    """Metal1 to Metal4 stacks along the OTA rails at y, clear of the tail drops."""
    for centre, reach in centres:
        x = -reach
        while x <= reach:
            at = centre + x
            if all(abs(at - s) > 1.5 for s in skip):
                sheet.via("Metal1", "Metal4", at, y, columns=4, rows=2)
            x += RAIL_VIA
