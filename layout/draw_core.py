#!/usr/bin/env python3
# ============================================================================
# draw_core.py              DIGSOS core cells from the kit's PCells
# ============================================================================

# Run with the kit's Python: $PYTHON_EXE layout/draw_core.py [CELL ...]
# Writes build/layout/CELL.gds for each leaf block. Sizes come from
# spice/cells.py, which also types out the schematics.

import os
import pathlib
import sys
from collections import Counter

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout"

# kit PCells outside the GUI
sys.modules["pya"] = db
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python"), str(ROOT / "spice")]
import sg13g2_pycell_lib  # noqa: E402,F401
import cells  # noqa: E402

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# name: (layer, datatype); labels use datatype 25 on the same layer
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "NWell":     (31, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
LABEL = 25


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, datatype=None):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose if datatype is None else datatype)

    def pcell(self, name, **parameters):
        # one variant a parameter set, drawn once
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, master, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(master.cell_index(), transform))
        return master.dbbox().transformed(transform)

    def box(self, layer, left, bottom, right, top):
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def wire(self, layer, points, width):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1):
        master = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                            vt1_columns=top_columns, vt1_rows=top_rows,
                            vt2_columns=top_columns, vt2_rows=top_rows)
        return self.place(master, x, y)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer, LABEL)).insert(db.DText(text, x, y))

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        writer = db.SaveLayoutOptions()
        writer.add_cell(self.cell.cell_index())
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path), writer)
        return path


# ----------------------------------------------------------------------------
# Wide-range OTA floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom: VSS rail, pull mirror (da), low channel, input pair in
# its own well, high channel, push mirror (db), VSS rail, top channel, PMOS
# mirror (pm), VDD rail. Rows are centred on x = 0 and face their drains and
# gates to the channel beside them. Metal1 runs vertically, Metal2 along the
# channels, and Metal3 joins channels across a row.

OTA_ORDERS = {2: "ABBA", 3: "ABB.AAB"}   # common centroid, "." a middle slot

OTA_DEVICE_GAP   = {"nmos": 0.24, "pmos": 0.5}
OTA_COLUMN_GAP   = 0.8
OTA_GATE_REACH   = 0.5       # Activ edge to gate contact
OTA_TRACK        = 0.3
OTA_TRACK_PITCH  = 0.8
OTA_TRACK_CLEAR  = 0.75      # gate contact to the nearest track
OTA_STUB         = 0.2
OTA_VIA_HALF     = 0.105     # Metal1 of a Metal1-Metal2 via_stack
OTA_PAD_HALF     = 0.15      # poly pad of a GatPoly-Metal1 via_stack
OTA_VIA_ROOM     = 0.6
OTA_RAIL         = 0.8
OTA_VDD_RAIL     = 1.3       # covers the ntap1 Metal1
OTA_RAIL_CLEAR   = 1.0
OTA_TIE          = 1.0       # ntap1 width, for NBL.a
OTA_TIE_PITCH    = 9.0
OTA_WELL_MARGIN  = 0.6
OTA_EDGE         = 1.6       # widest row to the cell edge
OTA_GRID         = 0.005
CUT              = 0.16      # contact side


def snap(value):
    return round(value / OTA_GRID) * OTA_GRID


def um(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Folded stacks
# ----------------------------------------------------------------------------

class Device:
    """A kit MOS and the outline of its shapes, in um."""

    def __init__(self, sheet, kind, w, l, count=1):
        self.master = sheet.pcell(kind, w=um(w), l=um(l), ng=1)
        self.w, self.count = w, count

        def shapes(layer):
            region = db.Region(self.master.begin_shapes_rec(sheet.layer(layer))).merged()
            return [polygon.bbox().to_dtype(sheet.layout.dbu) for polygon in region.each()]

        activ = db.DBox()
        for box in shapes("Activ"):
            activ += box
        self.length, self.height = activ.width(), activ.height()
        pads = sorted(shapes("Metal1"), key=lambda box: box.center().x)
        self.pads = (pads[0], pads[-1])
        self.poly = shapes("GatPoly")[0]
        self.end = min(box.left for box in shapes("Cont")) - activ.left + CUT / 2

        # series pitch along the channel, folded pitch across it
        self.abut = self.length - 2 * self.end
        self.pitch = self.height + OTA_DEVICE_GAP[kind]
        self.span = self.length + OTA_COLUMN_GAP


def folded_stack(sheet, unit, x, y, outward, gate_inward=False):
    """Series stack folded into a column.

    y is the outer Activ edge of device 0; the rest of the stack lies inward.
    outward is +1 when the drains face up and -1 when they face down."""
    count, height, pitch, poly = unit.count, unit.height, unit.pitch, unit.poly

    def box(x0, y0, x1, y1):
        return db.DBox(x + x0, y + outward * (y0 - height), x + x1, y + outward * (y1 - height))

    pads = []
    for k in range(count):
        sheet.place(unit.master, x, y - outward * (height + k * pitch), mirror=outward < 0)
        pads.append(tuple(box(pad.left, pad.bottom - k * pitch, pad.right, pad.top - k * pitch)
                          for pad in unit.pads))

    # one gate sheet for the stack, contacted past its outer or inner end
    middle = (poly.left + poly.right) / 2
    low = -(count - 1) * pitch + poly.bottom
    polygons = sheet.cell.shapes(sheet.layer("GatPoly"))
    polygons.insert(box(poly.left, low, poly.right, poly.top))
    if gate_inward:
        reach = -(count - 1) * pitch - OTA_GATE_REACH
        neck = (reach - OTA_PAD_HALF, low + 0.1)
    else:
        reach = height + OTA_GATE_REACH
        neck = (poly.top - 0.1, reach + OTA_PAD_HALF)
    polygons.insert(box(middle - OTA_PAD_HALF, neck[0], middle + OTA_PAD_HALF, neck[1]))
    gate = box(middle, reach, middle, reach).center()
    sheet.via("GatPoly", "Metal1", gate.x, gate.y)

    # serpentine links, first on the right
    for k in range(count - 1):
        side = 1 - k % 2
        sheet.cell.shapes(sheet.layer("Metal1")).insert(pads[k][side] + pads[k + 1][side])

    return dict(x=x, right=x + unit.length, gate=gate, pads=pads,
                drain=pads[0][0], source=pads[-1][1 - (count - 1) % 2],
                inner=y + outward * (low - height))


def tie_dummy(sheet, stack, to=None):
    """Join every terminal of a dummy at its gate contact, and to y = to."""
    gate = stack["gate"]
    metal = sheet.layer("Metal1")
    for side in (0, 1):
        bar = db.DBox()
        for pads in stack["pads"]:
            bar += pads[side]
        bar += db.DPoint(bar.center().x, gate.y)
        if to is not None:
            bar += db.DPoint(bar.center().x, to)
        sheet.cell.shapes(metal).insert(bar)
    first = stack["pads"][0]
    sheet.box("Metal1", first[0].left, gate.y - 0.1, first[1].right, gate.y + 0.1)


def stack_row(sheet, unit, pattern, y, outward, gate_inward=""):
    """Columns centred on x = 0; roles in gate_inward take their gate inward."""
    start = snap(-row_width(unit, pattern) / 2)
    stacks = []
    for index, role in enumerate(pattern):
        x = start + index * unit.span
        if role == "t":
            stack = dict(x=x, right=x + unit.length)
        else:
            stack = folded_stack(sheet, unit, x, y, outward, role in gate_inward)
        stack["role"] = role
        stacks.append(stack)
    return stacks


def row_width(unit, pattern):
    return len(pattern) * unit.span - OTA_COLUMN_GAP


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

class Channel:
    """Metal2 tracks, one a net, stacked upward from base."""

    def __init__(self, sheet, base, nets):
        self.sheet = sheet
        self.y = {net: base + index * OTA_TRACK_PITCH for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.vias = {net: [] for net in nets}
        self.top = base + (len(nets) - 1) * OTA_TRACK_PITCH + OTA_TRACK / 2

    def tap(self, net, x, y):
        """Metal1 stub from (x, y) to the track, with its via."""
        track = self.y[net]
        beyond = track + (OTA_VIA_HALF if track > y else -OTA_VIA_HALF)
        self.sheet.box("Metal1", x - OTA_STUB / 2, y, x + OTA_STUB / 2, beyond)
        near = [via for via in self.vias[net] if abs(via - x) < OTA_VIA_ROOM]
        if near:
            # too close for a second via: bridge to the first on Metal1
            self.sheet.box("Metal1", min(x, near[0]) - OTA_STUB / 2, track - OTA_VIA_HALF,
                           max(x, near[0]) + OTA_STUB / 2, track + OTA_VIA_HALF)
        else:
            self.sheet.via("Metal1", "Metal2", x, track)
            self.vias[net].append(x)
        self.reach[net].append(x)

    def rise(self, net, x):
        self.sheet.via("Metal2", "Metal3", x, self.y[net])
        self.reach[net].append(x)
        return self.y[net]

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                y = self.y[net]
                self.sheet.box("Metal2", min(xs) - 0.3, y - OTA_TRACK / 2,
                               max(xs) + 0.3, y + OTA_TRACK / 2)


def riser(sheet, net, x, lower, upper):
    y0, y1 = lower.rise(net, x), upper.rise(net, x)
    sheet.box("Metal3", x - 0.15, y0, x + 0.15, y1)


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


# ----------------------------------------------------------------------------
# Bias device geometry
# ----------------------------------------------------------------------------

TRACK = 0.36             # Metal2 track, under the wide-line width
TRACK_PITCH = 1.4
STUB = 0.4               # Metal1 stub from a device end to its track
BAR = 0.45               # gate poly bar joining the gates of a stack
PAD = 0.9                # gate contact centre beyond the diffusion end
CHANNEL = 3.0            # row to row, holds a substrate tie and a gate bar
TIE = 0.78


def inner_islands(sheet, unit, points, vertical=False):
    # A narrow device leaves inner contact islands under the Metal1 area rule.
    if unit.w * CUT >= 0.1:
        return
    across, along = (0.2, 0.15) if vertical else (0.15, 0.2)
    for x, y in points:
        sheet.box("Metal1", x - across, y - along, x + across, y + along)


def subckt_ports(lines):
    return next(line for line in lines if line.startswith(".subckt")).split()[2:]


# ----------------------------------------------------------------------------
# Bias reference
# ----------------------------------------------------------------------------

# Rows from the bottom: a dummy, the first halves of the bottom strings, their
# second halves in reverse order and a dummy, so that every string of both
# pin mirrors has one centroid. Then the cascodes, the segment rows and the
# switch rows, F and Q alternating. Half a holds a string's drain end, half b
# its vss end, and the fold joints meet on the right. A segment row holds a
# group-3 segment on the left and one of the smaller groups on the right,
# with their sources bridged across the split spines between them.

SPINE_GAP = 2.0          # last cascode contact to the first spine
SPINE_CLEAR = 2.0        # last spine to the right segments


def bias_strings():
    """(name, drain, gate, count, width) of every bottom string, in row order."""
    groups = []
    for index in range(cells.BIAS["strings"]):
        for side in "fq":
            letter = chr(ord("a") + index)
            width = cells.BIAS[f"w_{side}"]
            groups.append([(f"{side}in{letter}", f"{side}_gate", cells.BIAS["count"], width),
                           (f"{side}out{letter}", f"{side}_mid", cells.FIXED_STRINGS[index], width)])
        if index == 0:
            groups.append([(f"{side}copy", f"{side}_copy", cells.COPY_STRINGS[0], cells.BIAS[f"w_{side}"])
                           for side in "fq"])
    return [(name, drain, f"{name[0]}_gate", count, width) for group in groups for name, drain, count, width in group]


def bias_rows():
    """Every row as a list of pieces (count, left net, right net) with its gate."""
    strings = bias_strings()
    longest = max((count + 1) // 2 for _, _, _, count, _ in strings)
    rows = [dict(kind="dummy", w=cells.BIAS["w_f"], l=cells.BIAS["l"], gate="vss", pad="left",
                 pieces=[(longest, "vss", "vss")])]
    for name, drain, gate, count, width in strings:
        rows.append(dict(kind="bottom", w=width, l=cells.BIAS["l"], gate=gate, pad="left",
                         pieces=[((count + 1) // 2, drain, f"{name}_joint")]))
    for name, drain, gate, count, width in reversed(strings):
        rows.append(dict(kind="bottom", w=width, l=cells.BIAS["l"], gate=gate, pad="left",
                         pieces=[(count // 2, "vss", f"{name}_joint")]))
    rows.append(dict(rows[0]))

    # cascodes, source on the left
    for side, source, drain, count in (("f", "f_mid", "f_sink", cells.BIAS["cascode_count"]),
                                       ("f", "f_gate", "if_pin", cells.BIAS["cascode_count"]),
                                       ("q", "q_gate", "iq_pin", cells.BIAS["cascode_count"]),
                                       ("q", "q_mid", "q_sink", cells.BIAS["cascode_count"]),
                                       ("f", "f_copy", "f_split", cells.COPY_CASCODE),
                                       ("q", "q_copy", "q_split", cells.COPY_CASCODE)):
        pin = "if_pin" if side == "f" else "iq_pin"
        rows.append(dict(kind="cascode", w=cells.BIAS[f"cascode_w_{side}"], l=cells.BIAS["cascode_l"],
                         gate=pin, pad="right", pieces=[(count, source, drain)]))

    # segments, group 3 on the left
    bits = cells.TRIM["bits"]
    count = cells.SEGMENT["count"]
    others = [str(bit) for bit in reversed(range(bits - 1)) for _ in range(2 ** bit)] + ["s"]
    for other in others:
        for side in "fq":
            pin = "if_pin" if side == "f" else "iq_pin"
            rows.append(dict(kind="segment", w=cells.SEGMENT[f"w_{side}"], l=cells.SEGMENT["l"], gate=pin,
                             pad="right", pieces=[(count, f"{side}_group{bits - 1}", f"{side}_split"),
                                                  (count, f"{side}_split", f"{side}_group{other}")]))

    # steering pairs and the spare switch, group on the left
    for bit in reversed(range(bits)):
        for side in "fq":
            for rail, gate in ((f"{side}_sink", f"trim{bit}"), ("vdd", f"trimb{bit}")):
                rows.append(dict(kind="switch", w=cells.SWITCH["w"], l=cells.SWITCH["l"], gate=gate,
                                 pad="right", pieces=[(1, f"{side}_group{bit}", rail)]))
    for side in "fq":
        rows.append(dict(kind="switch", w=cells.SWITCH["w"], l=cells.SWITCH["l"], gate="vdd", pad="right",
                         pieces=[(1, f"{side}_groups", "vdd")]))
    return rows


def device_row(sheet, unit, count, x, y):
    """Series devices from x with their inner islands; returns the contact x."""
    for k in range(count):
        sheet.place(unit.master, x + k * unit.abut, y)
    contacts = [x + unit.end + k * unit.abut for k in range(count + 1)]
    inner_islands(sheet, unit, [(contact, y + unit.w / 2) for contact in contacts[1:-1]])
    return contacts


def stub(sheet, x_from, x_to, y):
    sheet.box("Metal1", x_from, y - STUB / 2, x_to, y + STUB / 2)


def bias_ref(layout):
    sheet = Sheet(layout, "bias_ref")
    rows = bias_rows()
    units = {}
    for row in rows:
        key = (row["w"], row["l"])
        if key not in units:
            units[key] = Device(sheet, "nmos", *key)
        row["unit"] = units[key]

    # right edge of the long rows, and the spines ahead of the right segments
    long_rows = [row for row in rows if row["kind"] in ("bottom", "dummy")]
    right_edge = max(row["unit"].end + row["pieces"][0][0] * row["unit"].abut for row in long_rows)
    spine_base = max(row["unit"].end + row["pieces"][0][0] * row["unit"].abut
                     for row in rows if row["kind"] == "cascode") + SPINE_GAP
    spines = {"f_split": spine_base, "q_split": spine_base + TRACK_PITCH}

    # rows, each above a channel that holds a tie strip and the row's gate bar
    ties = []
    taps = {}            # (net, side) -> y of every tap
    ends = {}            # (net, side) -> [(x of the row end, y)]
    spine_taps = {net: [] for net in spines}
    joints = {}
    y = 0.0
    for row in rows:
        unit, w = row["unit"], row["w"]
        ties.append(y + 0.8)
        y += CHANNEL
        middle = y + w / 2

        # pieces, the last one flush with the right edge when there are two
        placed = []
        for index, (count, left_net, right_net) in enumerate(row["pieces"]):
            x = 0.0
            if index > 0:
                x = snap(right_edge - unit.end - count * unit.abut)
                assert x + unit.end > spines["q_split"] + SPINE_CLEAR, "right segments overlap the spines"
            placed.append((device_row(sheet, unit, count, x, y), left_net, right_net))
        first, last = placed[0][0], placed[-1][0]

        # gate bar and contact
        bar_top = y + unit.poly.bottom + 0.03
        pad = (-PAD if row["pad"] == "left" else last[-1] + unit.end + PAD, bar_top - 0.6)
        right = last[-1] - unit.end + unit.poly.right - unit.abut
        sheet.box("GatPoly", min(pad[0], first[0] - unit.end + unit.poly.left), bar_top - BAR,
                  max(pad[0], right), bar_top)
        sheet.via("GatPoly", "Metal1", *pad, columns=2, rows=2)
        side = row["pad"]
        taps.setdefault((row["gate"], side), []).append(pad[1])
        ends.setdefault((row["gate"], side), []).append((pad[0], pad[1]))

        # the two outer ends, and the bridge between pieces
        left_net, right_net = placed[0][1], placed[-1][2]
        taps.setdefault((left_net, "left"), []).append(middle)
        ends.setdefault((left_net, "left"), []).append((first[0], middle))
        if row["kind"] == "dummy":
            sheet.box("Metal1", first[0], middle - STUB / 2, first[-1], middle + STUB / 2)
        elif right_net.endswith("_joint"):
            joints.setdefault(right_net, []).append((last[-1], middle))
        elif right_net in spines:
            stub(sheet, last[-1], spines[right_net], middle)
            sheet.via("Metal1", "Metal2", spines[right_net], middle, columns=2, rows=2)
            spine_taps[right_net].append(middle)
        else:
            taps.setdefault((right_net, "right"), []).append(middle)
            ends.setdefault((right_net, "right"), []).append((last[-1], middle))
        if len(placed) > 1:
            net = placed[0][2]
            assert net == placed[1][1] and net in spines
            stub(sheet, first[-1], placed[1][0][0], middle)
            sheet.via("Metal1", "Metal2", spines[net], middle, columns=2, rows=2)
            spine_taps[net].append(middle)
        y += w
    ties.append(y + 0.8)
    top = y + CHANNEL

    # track columns, vss innermost on the left, fold joints innermost on the right
    nested = sorted(joints.items(), key=lambda item: item[1][1][1] - item[1][0][1])
    joint_x = {net: right_edge + 1.6 + k * TRACK_PITCH for k, (net, _) in enumerate(nested)}
    left_nets = ["vss"] + [net for net, side in taps if side == "left" and net != "vss"]
    right_nets = [net for net, side in taps if side == "right"]
    outer = right_edge + 1.6 + len(nested) * TRACK_PITCH + 1.0
    tracks = {(net, "left"): -2.4 - k * TRACK_PITCH for k, net in enumerate(dict.fromkeys(left_nets))}
    tracks.update({(net, "right"): outer + k * TRACK_PITCH for k, net in enumerate(dict.fromkeys(right_nets))})

    # substrate tie strips on vss
    width = right_edge + 0.15
    length = round(width - tracks[("vss", "left")] + 0.5, 2)
    for tie in ties:
        sheet.place(sheet.pcell("ptap1", w=um(TIE), l=um(length)), width, tie, rotation=90)
        taps[("vss", "left")].append(tie + TIE / 2)

    # row ends and gate contacts to their tracks
    for (net, side), points in ends.items():
        for x, point in points:
            stub(sheet, tracks[(net, side)], x, point)

    # nets with tracks on both sides are joined above the array on Metal3
    both = [net for net in dict.fromkeys(right_nets) if (net, "left") in tracks]
    bridge = {net: top + 1.0 + k * TRACK_PITCH for k, net in enumerate(both)}
    for net, level in bridge.items():
        x0, x1 = tracks[(net, "left")], tracks[(net, "right")]
        sheet.via("Metal2", "Metal3", x0, level)
        sheet.via("Metal2", "Metal3", x1, level)
        sheet.box("Metal3", x0, level - TRACK / 2, x1, level + TRACK / 2)

    # Metal2 tracks, ports labelled on them
    ports = subckt_ports(cells.bias_ref())
    labelled = set()
    for (net, side), ys in taps.items():
        x = tracks[(net, side)]

        # A tap closer than a via pitch to the last via joins it on Metal1.
        vias = []
        for tap in sorted(ys):
            if vias and tap - vias[-1] < 1.0:
                sheet.box("Metal1", x - 0.35, vias[-1], x + 0.35, tap)
            else:
                sheet.via("Metal1", "Metal2", x, tap, columns=2, rows=2)
                vias.append(tap)
        low, high = min(ys) - 0.4, max(ys) + 0.4
        if net in bridge:
            high = max(high, bridge[net] + 0.4)
        if net in ("f_sink", "q_sink"):
            low, high = low - 1.0, high + 1.0
        sheet.box("Metal2", x - TRACK / 2, low, x + TRACK / 2, high)
        if net in ports and net not in labelled:
            sheet.label("Metal2", net, x, (low + high) / 2)
            labelled.add(net)

    # split spines
    for net, x in spines.items():
        ys = spine_taps[net]
        sheet.box("Metal2", x - TRACK / 2, min(ys) - 0.4, x + TRACK / 2, max(ys) + 0.4)

    # fold joints of the bottom strings, nested
    for net, points in nested:
        x = joint_x[net]
        for x_end, y_end in points:
            stub(sheet, x_end, x, y_end)
            sheet.via("Metal1", "Metal2", x, y_end, columns=2, rows=2)
        sheet.box("Metal2", x - TRACK / 2, points[0][1] - 0.4, x + TRACK / 2, points[1][1] + 0.4)
    assert labelled == set(ports), f"unlabelled ports: {set(ports) - labelled}"
    return sheet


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
