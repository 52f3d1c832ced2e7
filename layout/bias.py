#!/usr/bin/env python3
# ============================================================================
# bias.py                   bias macro, reference under its tail bank
# ============================================================================

from bias_ref import bias_ref
from place import Sheet
from tail_bank import tail_bank


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The tail bank is mirrored so that its buses face the reference, and its
# right bus ends stop just short of the f_sink and q_sink tracks.
BANK_X = 31.0
BANK_Y = 359.2
BOTTOM = 0.77
TOP = BANK_Y + 20.0

# bias_ref Metal2 tracks: x, low end, high end
TRACKS = {
    "vss":    (-2.40,    0.79, 318.49),
    "if_pin": (178.05, 165.85, 251.65),
    "f_sink": (179.45, 166.10, 301.65),
    "iq_pin": (180.85, 173.85, 255.65),
    "q_sink": (182.25, 178.85, 308.25),
    "trim3":  (194.85, 259.35, 266.75),
    "trimb3": (196.25, 262.65, 270.05),
    "vdd":    (197.65, 263.55, 317.15),
    "trim2":  (199.05, 272.55, 279.95),
    "trimb2": (200.45, 275.85, 283.25),
    "trim1":  (201.85, 285.75, 293.15),
    "trimb1": (203.25, 289.05, 296.45),
    "trim0":  (204.65, 298.95, 306.35),
    "trimb0": (206.05, 302.25, 309.65),
}

# tail_bank Metal3 buses, y before the mirror, and their right end
BUSES = {"f_diode": 20.27, "q_diode": 21.77, "tail1": 23.27, "tail2": 24.77, "tailq": 26.27}
BUS_END = 147.55
BUS_WIDTH = 0.6
RAIL_Y = 18.27           # vdd well-tie rail, after the mirror
RAIL_END = 159.0

TRACK = 0.36
PITCH = 1.4

# bottom pins left to right, in subckt order
TRIMS = ("trim3", "trim2", "trim1", "trim0", "trimb3", "trimb2", "trimb1", "trimb0")
TRIM_X = 183.65          # first trim pin, under the bridged tracks
JOG_Y = 10.0             # first Metal3 jog


def bias(layout):
    sheet = Sheet(layout, "bias")
    sheet.place(bias_ref(layout).cell, 0, 0)
    sheet.place(tail_bank(layout).cell, BANK_X, BANK_Y, mirror=True)
    half = TRACK / 2

    # sink runs
    for sink, diode in (("f_sink", "f_diode"), ("q_sink", "q_diode")):
        x, _, high = TRACKS[sink]
        y = BANK_Y - BUSES[diode]
        sheet.box("Metal2", x - half, high - TRACK, x + half, y)
        sheet.via("Metal2", "Metal3", x, y, columns=2)
        sheet.box("Metal3", BANK_X + BUS_END - 0.5, y - BUS_WIDTH / 2, x + 0.3, y + BUS_WIDTH / 2)

    # tails to the top edge
    for k, net in enumerate(("tail1", "tail2", "tailq")):
        x = BANK_X + 76.0 + 3.0 * k
        y = BANK_Y - BUSES[net]
        sheet.via("Metal3", "Metal4", x, y, columns=2)
        sheet.box("Metal4", x - 0.3, y - 0.3, x + 0.3, TOP)
        sheet.label("Metal4", net, x, TOP - 0.3)

    # vss strap over the left tracks
    x, low, high = TRACKS["vss"]
    sheet.box("Metal4", x - 3.5, low, x + 2.5, TOP)
    for y in (10.0, 60.0, 110.0, 160.0, 210.0, 260.0, high - 0.4):
        sheet.via("Metal2", "Metal4", x, y, columns=2, rows=2)
    sheet.label("Metal4", "vss", x, TOP - 0.3)

    # vdd strap over the trim tracks, with a branch to the bank's rail
    x, low, high = TRACKS["vdd"]
    sheet.box("Metal4", x - 1.5, low, x + 1.5, TOP)
    for y in (low + 0.4, 290.0, high - 0.4):
        sheet.via("Metal2", "Metal4", x, y, columns=2, rows=2)
    rail = BANK_Y + RAIL_Y
    sheet.box("Metal4", BANK_X + RAIL_END - 12.0, rail - 1.5, x, rail + 1.5)
    for k in range(3):
        sheet.via("Metal1", "Metal4", BANK_X + RAIL_END - 10.0 + 4.0 * k, rail, columns=4)
    sheet.label("Metal4", "vdd", x, TOP - 0.3)
    bottom_pins(sheet, TRACKS, TRIM_X)
    return sheet


def bottom_pins(sheet, tracks, first):
    half = TRACK / 2
    for net, pin in (("if_pin", "if"), ("iq_pin", "iq")):
        x, low, _ = tracks[net]
        sheet.box("Metal2", x - half, BOTTOM, x + half, low + TRACK)
        sheet.label("Metal2", pin, x, BOTTOM + 0.3)

    # Each trim line drops on its own track, then jogs left on Metal3 into
    # subckt order below the bridged tracks, from x = first.
    for k, net in enumerate(TRIMS):
        source, low, _ = tracks[net]
        target = first + PITCH * k
        y = JOG_Y + PITCH * k
        sheet.box("Metal2", source - half, y, source + half, low + TRACK)
        sheet.via("Metal2", "Metal3", source, y)
        sheet.box("Metal3", target, y - half, source, y + half)
        sheet.via("Metal2", "Metal3", target, y)
        sheet.box("Metal2", target - half, BOTTOM, target + half, y)
        sheet.label("Metal2", net, target, BOTTOM + 0.3)
