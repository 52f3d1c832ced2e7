#!/usr/bin/env python3
# ============================================================================
# band4.py                  band filter: two sos_cores on the bias2 macro
# ============================================================================

import klayout.db as db

from bias2 import bias2
from place import LAYERS, Sheet, ports
from sos_core import OTA_Y, PIN, STRAP as SIDE_STRAP, sos_core
from wide_ota import OTA_RAIL


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The two cores sit side by side over the bias macro, which is centred under
# the gap between them. The first core's lp leaves its right edge at the
# height of the second core's in, so LP1 crosses the gap on Metal3. The 1 pF
# loads on LP1 and BP1 sit in the gap, one above the other. Their bottom
# plates are tied to the first core's vss side strap, and their top plates
# are reached on TopMetal2 from LP1 and BP1.

# Each core's tails leave the bias top edge on Metal4 and climb to Metal3
# tracks. On each side the tail whose core pin lies farthest out takes the
# lowest track, so that no Metal3 rise crosses another net's track. vdd runs
# along the channel on Metal5, over the Metal4 vss strap, and rises into all
# four core straps.

CORE_GAP = 40.0          # between the cores
CHANNEL  = 12.0          # bias top to core bottom
TRACK    = 2.0           # pitch of the tail tracks above the bias top
TAIL     = 0.6
VDD_Y    = 9.0           # vdd run above the bias top
VDD      = 2.0

CAP_SIDE = 25.78         # 1 pF, as in spice/band4.spice
CAP_X    = -16.0         # MIM left edge, from the gap's centre
CAP_Y    = 52.0          # MIM bottom edge, above the core row's bottom
RISER_X  = 14.0          # LP1 rise to TopMetal2, between cap and second core
BP_RISER = -18.0         # BP1 rise to TopMetal2, between first core and caps
CAP_GAP  = 10.0          # between the LP1 and BP1 caps
STRAP    = 3.0           # TopMetal2 to the top plate
PLATE    = 2.0           # Metal4 from the bottom plate to the side strap


def band4(layout):
    sheet = Sheet(layout, "band4")
    core = sos_core(layout).cell
    supply = bias2(layout).cell
    core_pins, bias_pins = ports(core), ports(supply)
    core_box, bias_box = core.dbbox(), supply.dbbox()

    # placements
    shift = -(bias_box.left + bias_box.right) / 2
    top = bias_box.top
    base = top + CHANNEL
    lift = base - core_box.bottom
    inner = CORE_GAP / 2
    offsets = {"a": -inner - core_box.right, "b": inner - core_box.left}
    sheet.place(supply, shift, 0)
    for offset in offsets.values():
        sheet.place(core, offset, lift)
    left, right = offsets["a"] + core_box.left, offsets["b"] + core_box.right

    # tails
    for tag, offset in offsets.items():
        runs = sorted(((bias_pins[net + tag].x + shift, core_pins[net].x + offset, net + tag)
                       for net in ("tail1", "tail2", "tailq")), key=lambda run: -abs(run[1]))
        for lower, (_, end, net) in enumerate(runs):
            for start, other, name in runs[lower + 1:]:
                if min(start, other) - TAIL <= end <= max(start, other) + TAIL:
                    raise ValueError(f"band4: the rise of {net} crosses the track of {name}")
        for index, (start, end, net) in enumerate(runs):
            track = top + TRACK * (index + 1)
            low, high = span(supply, "Metal4", bias_pins[net])
            sheet.box("Metal4", low + shift, top - 0.5, high + shift, track + TAIL / 2)
            sheet.via("Metal3", "Metal4", start, track)
            sheet.box("Metal3", min(start, end) - TAIL / 2, track - TAIL / 2, max(start, end) + TAIL / 2,
                      track + TAIL / 2)
            sheet.box("Metal3", end - TAIL / 2, track - TAIL / 2, end + TAIL / 2, base + 0.5)

    # vss strap up into the core row's bottom bus, joined across the gap
    low, high = span(supply, "Metal4", bias_pins["vss"])
    sheet.box("Metal4", low + shift, top - 0.5, high + shift, base + 1.0)
    bus_top = base + OTA_Y + OTA_RAIL
    sheet.box("Metal4", -inner - 1.0, base, inner + 1.0, bus_top)

    # vdd up to the channel's Metal5 run and into every core strap
    x = bias_pins["vdd"].x + shift
    low, high = span(supply, "Metal4", bias_pins["vdd"])
    sheet.box("Metal4", low + shift, top - 0.5, high + shift, top + VDD_Y + VDD / 2)
    sheet.via("Metal4", "Metal5", x, top + VDD_Y, columns=4, rows=2)
    straps = [offset + side * abs(core_pins["vdd"].x) for offset in offsets.values() for side in (-1, 1)]
    sheet.box("Metal5", min(straps + [x]) - VDD, top + VDD_Y - VDD / 2, right, top + VDD_Y + VDD / 2)
    for strap in straps:
        sheet.box("Metal5", strap - VDD, top + VDD_Y - VDD / 2, strap + VDD, base + 1.0)

    # LP1 from the first core's lp to the cap's riser and on to the second core's in
    lp_y = core_pins["lp"].y + lift
    sheet.box("Metal3", -inner - 0.5, lp_y - PIN / 2, RISER_X + PIN / 2, lp_y + PIN / 2)
    sheet.box("Metal3", RISER_X - PIN / 2, lp_y - PIN / 2, inner + 0.5, lp_y + PIN / 2)

    # 1 pF on LP1, and on BP1 above it with its riser at the gap's left side,
    # so that its TopMetal2 keeps clear of LP1's
    cap = sheet.pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    middle_y = base + CAP_Y + CAP_SIDE / 2
    upper_y = middle_y + CAP_SIDE + CAP_GAP
    load(sheet, cap, middle_y, RISER_X, lp_y)
    bp_y = core_pins["bp"].y + lift
    load(sheet, cap, upper_y, BP_RISER, bp_y)
    sheet.box("Metal3", -inner - 0.5, bp_y - PIN / 2, BP_RISER + PIN / 2, bp_y + PIN / 2)

    # bottom plates to the first core's vss side strap
    plate_x = CAP_X + 3.0
    for plate_y in (middle_y, upper_y):
        sheet.via("Metal4", "Metal5", plate_x, plate_y, columns=3, rows=3)
        sheet.box("Metal4", -inner - SIDE_STRAP / 2, plate_y - PLATE / 2, plate_x + 1.0,
                  plate_y + PLATE / 2)

    # pins: in at the left edge, lp and bp at the right, vss on the core row's
    # bus at the left, vdd at the channel's right end, the bias pins and trim
    # lines along the bottom
    for net, tag in (("in", "a"), ("lp", "b"), ("bp", "b")):
        point = core_pins[net]
        sheet.label("Metal3", net, point.x + offsets[tag], point.y + lift)
    sheet.label("Metal4", "vss", left + 0.5, base + 0.5)
    sheet.label("Metal5", "vdd", right - 0.5, top + VDD_Y)
    for net in ("if", "iq", "trim3", "trim2", "trim1", "trim0", "trimb3", "trimb2", "trimb1", "trimb0"):
        point = bias_pins[net]
        sheet.label("Metal2", net, point.x + shift, point.y)
    return sheet


# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def load(sheet, cap, plate_y, riser_x, net_y):
    """1 pF centred at plate_y in the gap, its top plate reached on TopMetal2 from a riser on the net."""
    middle_x = CAP_X + CAP_SIDE / 2
    sheet.place(cap, CAP_X, plate_y - CAP_SIDE / 2)
    sheet.via("TopMetal1", "TopMetal2", middle_x, plate_y, top_columns=2, top_rows=2)
    # The stack's own Metal4 is under the area rule (M4.d), so it gets a pad.
    sheet.via("Metal3", "TopMetal2", riser_x, net_y)
    sheet.box("Metal4", riser_x - 0.25, net_y - 0.25, riser_x + 0.25, net_y + 0.25)
    sheet.box("TopMetal2", riser_x - STRAP / 2, net_y - 1.5, riser_x + STRAP / 2, plate_y + STRAP / 2)
    sheet.box("TopMetal2", min(middle_x, riser_x - STRAP / 2), plate_y - STRAP / 2,
              max(middle_x, riser_x + STRAP / 2), plate_y + STRAP / 2)


def span(cell, layer, point):
    """x extent of a macro's metal under one of its edge labels."""
    layout = cell.layout()
    probe = db.DBox(point.x - 10.0, point.y - 0.01, point.x + 10.0, point.y + 0.01).to_itype(layout.dbu)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged() & db.Region(probe)
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.left <= point.x <= box.right:
            return box.left, box.right
    raise ValueError(f"band4: no {layer} under the pin at {point} of {cell.name}")
