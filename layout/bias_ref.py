#!/usr/bin/env python3
# ============================================================================
# bias_ref.py               bias reference with its trim DAC
# ============================================================================

# Drawn by layout/draw_core.py; sizes from spice/cells.py.

import cells
from place import BAR, Device, Sheet, TRACK, inner_islands, snap, subckt_ports, um


# ----------------------------------------------------------------------------
# Bias device geometry
# ----------------------------------------------------------------------------

TRACK_PITCH = 1.4
STUB = 0.4               # Metal1 stub from a device end to its track
PAD = 0.9                # gate contact centre beyond the diffusion end
CHANNEL = 3.0            # row to row, holds a substrate tie and a gate bar
TIE = 0.78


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
# bias_ref2 adds the second pair's fixed strings and copies to the same
# folded rows, so that they share the input strings' centroid just as the
# first pair's do, and its cascode, segment and switch rows follow the first
# pair's.

SPINE_GAP = 2.0          # last cascode contact to the first spine
SPINE_CLEAR = 2.0        # last spine to the right segments


def output_pairs(pairs):
    """Net prefix of every output side, the first pair's f and q first."""
    return [side + tag for tag in ("", "2")[:pairs] for side in "fq"]


def bias_strings(pairs=1):
    """(name, drain, gate, count, width) of every bottom string, in row order."""
    tags = ("", "2")[:pairs]
    groups = []
    for index in range(cells.BIAS["strings"]):
        for side in "fq":
            letter = chr(ord("a") + index)
            width = cells.BIAS[f"w_{side}"]
            groups.append([(f"{side}in{letter}", f"{side}_gate", cells.BIAS["count"], width)]
                          + [(f"{side}out{tag}{letter}", f"{side}{tag}_mid", cells.FIXED_STRINGS[index], width)
                             for tag in tags])
        if index == 0:
            groups.append([(f"{side}copy{tag}", f"{side}{tag}_copy", cells.COPY_STRINGS[0], cells.BIAS[f"w_{side}"])
                           for side in "fq" for tag in tags])
    return [(name, drain, f"{name[0]}_gate", count, width) for group in groups for name, drain, count, width in group]


def bias_rows(pairs=1):
    """Every row as a list of pieces (count, left net, right net) with its gate."""
    strings = bias_strings(pairs)
    owns = output_pairs(pairs)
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
    cascode = cells.BIAS["cascode_count"]
    cascodes = [("f", "f_mid", "f_sink", cascode), ("f", "f_gate", "if_pin", cascode),
                ("q", "q_gate", "iq_pin", cascode), ("q", "q_mid", "q_sink", cascode)]
    if pairs == 2:
        cascodes += [("f", "f2_mid", "f_sink2", cascode), ("q", "q2_mid", "q_sink2", cascode)]
    cascodes += [(own[0], f"{own}_copy", f"{own}_split", cells.COPY_CASCODE) for own in owns]
    for side, source, drain, count in cascodes:
        pin = "if_pin" if side == "f" else "iq_pin"
        rows.append(dict(kind="cascode", w=cells.BIAS[f"cascode_w_{side}"], l=cells.BIAS["cascode_l"],
                         gate=pin, pad="right", pieces=[(count, source, drain)]))

    # segments, group 3 on the left
    bits = cells.TRIM["bits"]
    count = cells.SEGMENT["count"]
    others = [str(bit) for bit in reversed(range(bits - 1)) for _ in range(2 ** bit)] + ["s"]
    for other in others:
        for own in owns:
            side = own[0]
            pin = "if_pin" if side == "f" else "iq_pin"
            rows.append(dict(kind="segment", w=cells.SEGMENT[f"w_{side}"], l=cells.SEGMENT["l"], gate=pin,
                             pad="right", pieces=[(count, f"{own}_group{bits - 1}", f"{own}_split"),
                                                  (count, f"{own}_split", f"{own}_group{other}")]))

    # steering pairs and the spare switch, group on the left
    for bit in reversed(range(bits)):
        for own in owns:
            sink = f"{own[0]}_sink{own[1:]}"
            for rail, gate in ((sink, f"trim{bit}"), ("vdd", f"trimb{bit}")):
                rows.append(dict(kind="switch", w=cells.SWITCH["w"], l=cells.SWITCH["l"], gate=gate,
                                 pad="right", pieces=[(1, f"{own}_group{bit}", rail)]))
    for own in owns:
        rows.append(dict(kind="switch", w=cells.SWITCH["w"], l=cells.SWITCH["l"], gate="vdd", pad="right",
                         pieces=[(1, f"{own}_groups", "vdd")]))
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


def bias_ref(layout, name="bias_ref", pairs=1):
    sheet = Sheet(layout, name)
    rows = bias_rows(pairs)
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
    owns = output_pairs(pairs)
    spines = {f"{own}_split": spine_base + k * TRACK_PITCH for k, own in enumerate(owns)}
    last_spine = max(spines.values())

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
                assert x + unit.end > last_spine + SPINE_CLEAR, "right segments overlap the spines"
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
    ports = subckt_ports(cells.bias_ref(name, pairs))
    sinks = [port for port in ports if "_sink" in port]
    labelled = set()
    sheet.tracks, sheet.vias = {}, {}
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
        if net in sinks:
            low, high = low - 1.0, high + 1.0
        sheet.box("Metal2", x - TRACK / 2, low, x + TRACK / 2, high)
        sheet.tracks[(net, side)] = (x, low, high)
        sheet.vias[(net, side)] = vias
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


def bias_ref2(layout):
    return bias_ref(layout, "bias_ref2", pairs=2)
