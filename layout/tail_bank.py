#!/usr/bin/env python3
# ============================================================================
# tail_bank.py              tail mirror bank, one common-centroid row
# ============================================================================

# Drawn by layout/draw_core.py; sizes from spice/cells.py.

from collections import Counter

import cells
from place import BAR, Device, Sheet, TRACK, inner_islands, subckt_ports, um


# ----------------------------------------------------------------------------
# Tail mirror bank
# ----------------------------------------------------------------------------

# One row of unit columns, centre outward. Each unit is a column of its
# series devices with the drain on top. The third units of the Q diode and
# Q tail share the two middle columns slot by slot, so that both groups of
# three lie within a fraction of a pitch of the row's centre.
TAIL_ORDER = ("t2a", "t1a", "fd1", "tqa", "qd1", "split", "qd2", "tqb", "fd2", "t1b", "t2b")
TAIL_SPLIT = ("qd3", "tqc")

COLUMN_GAP = 3.0         # gate bar, then a well tie rung
RUNG = 1.1               # rung offset from the diffusion on its left
SLOT_GAP = 1.5
TAIL_BUS = 0.6
TAIL_BUS_PITCH = 1.5


def tail_columns(count):
    """Slot lists (unit per slot, top first) of every column, dummies at the ends."""
    columns = [["dummy"] * count]
    for name in TAIL_ORDER:
        if name == "split":
            columns.append([TAIL_SPLIT[k % 2] for k in range(count)])
            columns.append([TAIL_SPLIT[(k + 1) % 2] for k in range(count)])
        else:
            columns.append([name] * count)
    columns.append(["dummy"] * count)
    return columns


def tail_bank(layout):
    sheet = Sheet(layout, "tail_bank")
    count = cells.TAIL["count"]
    unit = Device(sheet, "pmos", cells.TAIL["w"], cells.TAIL["l"])
    nets = {name: (drain, gate) for _, group in cells.TAIL_GROUPS for name, drain, gate in group}
    columns = tail_columns(count)
    placed = Counter(slot for column in columns for slot in column)
    assert all(placed[name] == count for name in nets) and len(placed) == len(nets) + 1
    nets["dummy"] = ("vdd", "vdd")

    w = unit.w
    pitch = w + COLUMN_GAP
    drops = []           # (net, x, y) of Metal2 drops to the buses
    strips = {}          # (column, slot) -> (top contact y, bottom contact y)
    extent = ((count - 1) * (unit.length + SLOT_GAP) + unit.length) / 2
    rails = (-extent - 2.0, extent + 1.0)

    for index, slots in enumerate(columns):
        x = index * pitch
        merged = len(set(slots)) == 1
        step = unit.abut if merged else unit.length + SLOT_GAP
        height = (count - 1) * step + unit.length
        bottom = -height / 2
        top = bottom + height

        # devices, drain slot on top
        for k in range(count):
            low = top - unit.length - k * step
            sheet.place(unit.master, x + w, low, rotation=90)
            strips[(index, k)] = (low + unit.length - unit.end, low + unit.end)
        if merged:
            inner_islands(sheet, unit, [(x + w / 2, strips[(index, k)][1]) for k in range(count - 1)], True)

        # gate bar and contact in the gap on the right
        gate = {nets[name][1] for name in slots}
        assert len(gate) == 1
        gate = gate.pop()
        sheet.box("GatPoly", x + w + 0.1, bottom + unit.poly.left, x + w + 0.1 + BAR,
                  top - unit.length + unit.poly.right)
        pad = (x + w + 0.55, top - 1.0)
        drain = nets[slots[0]][0]
        if slots[0] == "dummy":
            sheet.via("GatPoly", "Metal1", *pad, columns=2, rows=2)
            sheet.box("Metal1", x + w / 2 - 0.2, bottom + 0.07, x + w / 2 + 0.2, top - 0.07)
            sheet.box("Metal1", x + w / 2, pad[1] - 0.25, pad[0] + 0.3, pad[1] + 0.25)
        else:
            sheet.via("GatPoly", "Metal2", *pad, columns=2, rows=2)
            sheet.via("Metal1", "Metal2", x + w / 2, top - unit.end, columns=2, rows=2)
            drops += [(gate, pad[0], pad[1]), (drain, x + w / 2, top - unit.end)]

        # source to the lower rail
        sheet.box("Metal1", x + w / 2 - 1.0, rails[0] + 0.5, x + w / 2 + 1.0, bottom + unit.end + 0.08)

    # split columns: slot to slot jumps, one unit on Metal1, the other on Metal2
    first = next(index for index, slots in enumerate(columns) if slots[0] == TAIL_SPLIT[0])
    gap_x = first * pitch + w + COLUMN_GAP / 2
    for k in range(count - 1):
        for name in TAIL_SPLIT:
            source = first if columns[first][k] == name else first + 1
            target = first + first + 1 - source
            upper = strips[(source, k)][1]
            lower = strips[(target, k + 1)][0]
            if name == TAIL_SPLIT[0]:
                near_source = source * pitch + (w - 1.0 if source == first else 1.0)
                near_target = target * pitch + (w - 1.0 if target == first else 1.0)
                sheet.wire("Metal1", [(near_source, upper), (gap_x, upper), (gap_x, lower),
                                      (near_target, lower)], 0.3)
            else:
                far_source = source * pitch + (0.3 * w if source == first else 0.7 * w)
                far_target = target * pitch + (0.3 * w if target == first else 0.7 * w)
                middle = (upper + lower) / 2
                sheet.via("Metal1", "Metal2", far_source, upper)
                sheet.via("Metal1", "Metal2", far_target, lower)
                sheet.wire("Metal2", [(far_source, upper), (far_source, middle), (far_target, middle),
                                      (far_target, lower)], 0.3)

    # well tie rails on vdd, with rungs in every gap but the split one
    left = -1.2
    right = (len(columns) - 1) * pitch + w + 1.2
    for low in rails:
        strip = sheet.pcell("ntap1", w="1u", l=um(round(right - left, 2)))
        sheet.place(strip, right, low, rotation=90)
        sheet.box("Metal1", left + 0.2, low + 0.08, right - 0.2, low + 0.92)
    rung = sheet.pcell("ntap1", w="1u", l=um(round(rails[1] - rails[0] - 1.6, 2)))
    for index in range(len(columns) - 1):
        if index != first:
            x = index * pitch + w + RUNG
            sheet.place(rung, x, rails[0] + 1.3)
            sheet.box("Metal1", x + 0.08, rails[0] + 0.5, x + 0.92, rails[1] + 0.5)
    sheet.box("NWell", left - 0.7, rails[0] - 0.7, right + 0.7, rails[1] + 1.7)
    sheet.label("Metal1", "vdd", left + 1.0, rails[0] + 0.5)

    # drain and gate buses on Metal3
    xs = [x for _, x, _ in drops]
    buses = [net for net in subckt_ports(cells.tail_bank()) if net != "vdd"]
    for k, net in enumerate(buses):
        y = rails[1] + 2.5 + k * TAIL_BUS_PITCH
        sheet.box("Metal3", min(xs) - 0.5, y - TAIL_BUS / 2, max(xs) + 0.5, y + TAIL_BUS / 2)
        sheet.label("Metal3", net, min(xs), y)
        for drop_net, x, start in drops:
            if drop_net == net:
                sheet.box("Metal2", x - TRACK / 2, start, x + TRACK / 2, y + 0.3)
                sheet.via("Metal2", "Metal3", x, y, columns=2, rows=2)
    return sheet

