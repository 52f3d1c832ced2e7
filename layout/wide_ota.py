#!/usr/bin/env python3
# ============================================================================
# wide_ota.py               wide-range OTA, two or three units a device
# ============================================================================

# Drawn by layout/draw_core.py; sizes from spice/cells.py.

import cells
from place import (Channel, Device, OTA_COLUMN_GAP, OTA_GATE_REACH, OTA_PAD_HALF, OTA_TRACK_CLEAR,
                   Sheet, riser, row_width, snap, stack_row, tie_dummy)


# ----------------------------------------------------------------------------
# Wide-range OTA floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom: VSS rail, pull mirror (da), low channel, input pair in
# its own well, high channel, push mirror (db), VSS rail, top channel, PMOS
# mirror (pm), VDD rail. Rows are centred on x = 0 and face their drains and
# gates to the channel beside them. Metal1 runs vertically, Metal2 along the
# channels, and Metal3 joins channels across a row.

OTA_ORDERS = {2: "ABBA", 3: "ABB.AAB"}   # common centroid, "." a middle slot

OTA_RAIL         = 0.8
OTA_VDD_RAIL     = 1.3       # covers the ntap1 Metal1
OTA_RAIL_CLEAR   = 1.0
OTA_TIE          = 1.0       # ntap1 width, for NBL.a
OTA_TIE_PITCH    = 9.0
OTA_WELL_MARGIN  = 0.6
OTA_EDGE         = 1.6       # widest row to the cell edge


# ----------------------------------------------------------------------------
# Wide-range OTA
# ----------------------------------------------------------------------------

def wide_ota(layout, name="wide_ota", units=2):
    sheet = Sheet(layout, name)
    nmos = Device(sheet, "nmos", **cells.OTA_NMOS)
    pmos = Device(sheet, "pmos", **cells.OTA_PMOS)
    pair = Device(sheet, "pmos", **cells.PAIR)
    order = OTA_ORDERS[units]
    mirror_pattern = "x" + order.replace(".", "x") + "x"
    pair_pattern = "x" + order.replace(".", "t") + "x"
    half = max(row_width(nmos, mirror_pattern), row_width(pmos, mirror_pattern),
               row_width(pair, pair_pattern) + 2 * (OTA_COLUMN_GAP + OTA_TIE)) / 2
    left, right = snap(-half - OTA_EDGE), snap(half + OTA_EDGE)
    gate_room = OTA_GATE_REACH + OTA_PAD_HALF + OTA_TRACK_CLEAR

    # rows and channels, bottom up
    rail_a = (0.0, OTA_RAIL)
    row_a_top = OTA_RAIL + OTA_RAIL_CLEAR + (nmos.count - 1) * nmos.pitch + nmos.height
    row_a = stack_row(sheet, nmos, mirror_pattern, row_a_top, 1)
    low = Channel(sheet, row_a[0]["gate"].y + gate_room, ("out", "da", "tail", "inp"))
    pair_base = low.top + gate_room
    pairs = stack_row(sheet, pair, pair_pattern, pair_base, -1, gate_inward="B")
    pair_top = pair_base + pair.height
    high = Channel(sheet, pair_top + gate_room, ("inn", "db", "pm"))
    row_b = stack_row(sheet, nmos, mirror_pattern, high.top + gate_room, -1)
    rail_b = (row_b[0]["inner"] + OTA_RAIL_CLEAR, row_b[0]["inner"] + OTA_RAIL_CLEAR + OTA_RAIL)
    top = Channel(sheet, rail_b[1] + OTA_TRACK_CLEAR, ("out", "pm"))
    mirror_base = top.top + gate_room
    row_p = stack_row(sheet, pmos, mirror_pattern, mirror_base, -1)
    rail_p = (row_p[0]["inner"] + OTA_RAIL_CLEAR, row_p[0]["inner"] + OTA_RAIL_CLEAR + OTA_VDD_RAIL)

    # mirrors: A units are diodes, B units outputs
    for stacks, rail, gate_net, output_net, channel in (
            (row_a, rail_a, "da", "out", low),
            (row_b, rail_b, "db", "pm", high),
            (row_p, rail_p, "pm", "out", top)):
        rail_above = rail[0] > stacks[0]["inner"]
        toward = rail[0] if rail_above else rail[1]
        for stack in stacks:
            if stack["role"] == "x":
                tie_dummy(sheet, stack, toward)
                continue
            gate, drain, source = stack["gate"], stack["drain"], stack["source"]
            channel.tap(gate_net, gate.x, gate.y)
            net = gate_net if stack["role"] == "A" else output_net
            channel.tap(net, drain.center().x, drain.bottom if rail_above else drain.top)
            edge = source.top if rail_above else source.bottom
            sheet.box("Metal1", source.left, edge, source.right, toward)

    # input pair: A to inp and da, B to inn and db
    strip = sheet.pcell("ntap1", w=f"{OTA_TIE:g}u", l=f"{pair.height:g}u")
    ties = [pairs[0]["x"] - OTA_COLUMN_GAP - OTA_TIE, pairs[-1]["right"] + OTA_COLUMN_GAP]
    ties += [snap((stack["x"] + stack["right"] - OTA_TIE) / 2) for stack in pairs if stack["role"] == "t"]
    for x in ties:
        sheet.place(strip, x, pair_base)
        low.tap("tail", x + OTA_TIE / 2, pair_base + 0.2)
    for stack in pairs:
        role = stack["role"]
        if role == "t":
            continue
        gate, drain, source = stack["gate"], stack["drain"], stack["source"]
        if role == "x":
            tie_dummy(sheet, stack)
            low.tap("tail", gate.x, gate.y)
            continue
        low.tap("tail", source.center().x, source.bottom)
        if role == "A":
            low.tap("inp", gate.x, gate.y)
            low.tap("da", drain.center().x, drain.bottom)
        else:
            high.tap("inn", gate.x, gate.y)
            high.tap("db", drain.center().x, drain.top)

    # pm across the push mirror, out along the right edge
    riser(sheet, "pm", 0.0, high, top)
    riser(sheet, "out", right - 0.6, low, top)
    for channel in (low, high, top):
        channel.draw()

    # VSS rails with substrate ties, joined on the left
    tap = sheet.pcell("ptap1")
    for bottom, upper in (rail_a, rail_b):
        sheet.box("Metal1", left, bottom, right, upper)
        x = left + 0.4
        while x + 0.78 < right:
            sheet.place(tap, x, snap((bottom + upper) / 2 - 0.39))
            x += OTA_TIE_PITCH
    sheet.box("Metal1", left, rail_a[0], left + OTA_RAIL, rail_b[1])

    # VDD rail with well ties, and the two wells
    p_left, p_right = row_p[0]["x"], row_p[-1]["right"]
    sheet.box("Metal1", p_left - 0.5, rail_p[0], p_right + 0.5, rail_p[1])
    count = int((p_right - p_left - OTA_TIE) // OTA_TIE_PITCH) + 2
    tie = sheet.pcell("ntap1", w=f"{OTA_TIE:g}u", l=f"{OTA_TIE:g}u")
    for index in range(count):
        x = snap(p_left + index * (p_right - p_left - OTA_TIE) / (count - 1))
        sheet.place(tie, x, snap((rail_p[0] + rail_p[1] - OTA_TIE) / 2))
    sheet.box("NWell", p_left - OTA_WELL_MARGIN, mirror_base - OTA_WELL_MARGIN,
              p_right + OTA_WELL_MARGIN, rail_p[1] + OTA_WELL_MARGIN)
    sheet.box("NWell", ties[0] - OTA_WELL_MARGIN, pair_base - OTA_WELL_MARGIN,
              ties[1] + OTA_TIE + OTA_WELL_MARGIN, pair_top + OTA_WELL_MARGIN)

    # ports
    for channel, net in ((low, "inp"), (high, "inn"), (low, "out"), (low, "tail")):
        sheet.label("Metal2", net, channel.reach[net][0], channel.y[net])
    sheet.label("Metal1", "vdd", p_left, (rail_p[0] + rail_p[1]) / 2)
    sheet.label("Metal1", "vss", left + OTA_RAIL / 2, OTA_RAIL / 2)
    return sheet


def wide_ota_q(layout):
    return wide_ota(layout, "wide_ota_q", 3)

