#!/usr/bin/env python3
# ============================================================================
# place.py                  DIGSOS placement helpers for every drawn cell
# ============================================================================

# The sheet that a cell is drawn on, with the kit's PCells loaded outside the
# GUI, and the pieces that every cell is built from: folded series stacks,
# rows of them, Metal2 channels and the small geometry helpers.

import atexit
import os
import pathlib
import shutil
import sys
import tempfile

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout"

# kit PCells outside the GUI
# The kit writes each preprocessed PCell module to one fixed name in the temp
# folder and deletes it after import, so two drawings at once (the planted
# faults build in parallel) remove each other's file. Each run gets a temp
# folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="digsos_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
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

        # Write beside and rename, so that an extraction running from the
        # same folder never reads a half-written file.
        partial = folder / f".{self.cell.name}.gds.{os.getpid()}"
        self.layout.write(str(partial), writer)
        os.replace(partial, path)
        return path


# ----------------------------------------------------------------------------
# Grid and spacings shared by the stacks and channels
# ----------------------------------------------------------------------------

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
# Long-device rows (bias_ref and tail_bank)
# ----------------------------------------------------------------------------

TRACK = 0.36             # Metal2 track, under the wide-line width
BAR = 0.45               # gate poly bar joining the gates of a stack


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
# Macros
# ----------------------------------------------------------------------------

def ports(cell):
    """Label positions of a leaf's ports, in its own coordinates."""
    found = {}
    for layer in cell.layout().layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            found[shape.text_string] = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
    return found
