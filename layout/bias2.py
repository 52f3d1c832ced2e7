#!/usr/bin/env python3
# ============================================================================
# bias2.py                  band4 bias macro, two tail banks
# ============================================================================

from bias import BUS_END, BUS_WIDTH, BUSES, PITCH, RAIL_END, RAIL_Y, TRACK, bottom_pins
from bias_ref import bias_ref2
from place import Sheet
from tail_bank import tail_bank


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Both tail banks sit side by side over the reference, mirrored as in bias
# so that their buses face it. Bank a takes f_sink and q_sink from the left
# end of its buses, bank b takes f_sink2 and q_sink2 from the right, so the
# tails of the first section leave in the left half of the top edge and the
# tails of the second in the right half. The vdd strap rises in the gap
# between the banks and feeds both rails.
BANK_A_X = 42.0
BANK_B_X = 228.0
BANK_GAP = 28.1          # reference top to bank origin, as in bias

# tail_bank Metal3 bus and rail starts, beside the ends that bias gives
BUS_START = 15.25
RAIL_START = 1.0
BANK_TOP = 20.0


def bias2(layout):
    sheet = Sheet(layout, "bias2")
    reference = bias_ref2(layout)
    sheet.place(reference.cell, 0, 0)
    bank = tail_bank(layout).cell
    bank_y = reference.cell.dbbox().top + BANK_GAP
    top = bank_y + BANK_TOP
    banks = {"a": BANK_A_X, "b": BANK_B_X}
    for x in banks.values():
        sheet.place(bank, x, bank_y, mirror=True)
    half = TRACK / 2

    # Metal2 tracks of the reference: x, low end, high end
    tracks = {net: span for (net, side), span in reference.tracks.items() if side == "right"}
    tracks["vss"] = reference.tracks[("vss", "left")]

    # sink runs, bank a to the left of its tracks and bank b to the right
    for sink, diode, end in (("f_sink", "f_diode", BANK_A_X + BUS_END - 0.5),
                             ("q_sink", "q_diode", BANK_A_X + BUS_END - 0.5),
                             ("f_sink2", "f_diode", BANK_B_X + BUS_START + 0.5),
                             ("q_sink2", "q_diode", BANK_B_X + BUS_START + 0.5)):
        x, _, high = tracks[sink]
        y = bank_y - BUSES[diode]
        reach = 0.3 if end < x else -0.3
        sheet.box("Metal2", x - half, high - TRACK, x + half, y)
        sheet.via("Metal2", "Metal3", x, y, columns=2)
        sheet.box("Metal3", end, y - BUS_WIDTH / 2, x + reach, y + BUS_WIDTH / 2)

    # tails to the top edge
    for tag, origin in banks.items():
        for k, net in enumerate(("tail1", "tail2", "tailq")):
            x = origin + 76.0 + 3.0 * k
            y = bank_y - BUSES[net]
            sheet.via("Metal3", "Metal4", x, y, columns=2)
            sheet.box("Metal4", x - 0.3, y - 0.3, x + 0.3, top)
            sheet.label("Metal4", f"{net}{tag}", x, top - 0.3)

    # vss strap over the left tracks
    # Its vias sit on the track's own Metal1 taps, about every 50 um.
    x, low, high = tracks["vss"]
    sheet.box("Metal4", x - 3.5, low, x + 2.5, top)
    level = None
    for y in reference.vias[("vss", "left")]:
        if level is None or y - level > 50.0:
            sheet.via("Metal2", "Metal4", x, y, columns=2, rows=2)
            level = y
    sheet.label("Metal4", "vss", x, top - 0.3)

    # vdd strap over the trim tracks, with a branch to each bank's rail
    x, low, high = tracks["vdd"]
    sheet.box("Metal4", x - 1.5, low, x + 1.5, top)
    for y in (low + 0.4, (low + high) / 2, high - 0.4):
        sheet.via("Metal2", "Metal4", x, y, columns=2, rows=2)
    rail = bank_y + RAIL_Y
    sheet.box("Metal4", BANK_A_X + RAIL_END - 12.0, rail - 1.5, BANK_B_X + RAIL_START + 12.0, rail + 1.5)
    for k in range(3):
        sheet.via("Metal1", "Metal4", BANK_A_X + RAIL_END - 10.0 + 4.0 * k, rail, columns=4)
        sheet.via("Metal1", "Metal4", BANK_B_X + RAIL_START + 2.0 + 4.0 * k, rail, columns=4)
    sheet.label("Metal4", "vdd", x, top - 0.3)

    # bottom pins, the trim pins past q_sink2's track
    bottom_pins(sheet, tracks, tracks["q_sink2"][0] + PITCH)
    return sheet
