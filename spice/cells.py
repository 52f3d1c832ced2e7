#!/usr/bin/env python3
# ============================================================================
# cells.py                  types out the repeated-unit leaf netlists
# ============================================================================

# Writes spice/bias_ref.spice, spice/bias_ref2.spice, spice/tail_bank.spice and
# spice/wide_ota.spice.
# Sizes and their reasons live here; the netlists are its output and are not
# edited by hand. Run it from the project root: python3 spice/cells.py
# With --mismatch it writes variants for the Q spread split into another
# folder, with mm_ok=0 on every device outside the named groups.

import argparse
import pathlib

RULE = "* " + "=" * 76
THIN = "* " + "-" * 76

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

PAIR = dict(w=8, l=4)
PAIR_NOTE = [
    "* 8/4 um units: |VGS| 0.31 V at slow_cold on the high setting, area for",
    "* 0.4 mV offset sigma and low flicker",
]

OTA_NMOS = dict(w=0.35, l=10, count=10)
OTA_NMOS_NOTE = [
    "* Each unit is ten 0.35/10 um devices in series (W/L 1/286, 35 um^2), so the",
    "* diode sits near 2.9 UT at fast_hot on the low setting. The area is set by",
    "* the Q margin under mismatch. Each doubling costs about 5.5 degrees of gm",
    "* lag on the high setting, which the pin currents absorb.",
]

OTA_PMOS = dict(w=2, l=10, count=2)
OTA_PMOS_NOTE = [
    "* Each unit is two 2/10 um devices in series (W/L 1/10, 40 um^2). Area here",
    "* buys about as much matching for each degree of lag as in the NMOS mirrors,",
    "* so both were doubled together.",
]

OTA_INTRO = [
    "* Both sizes are built from the same unit devices, two units a device in",
    "* wide_ota and three in wide_ota_q, so current density, VGS and mirror",
    "* poles are equal and G3/G follows IQ/IF alone. Units are separate",
    "* instances so that each takes its own mismatch draw.",
]

BIAS = dict(cascode_w_f=1, cascode_w_q=1.5, cascode_l=10, cascode_count=4,
            w_f=2, w_q=3, l=10, count=24, strings=3)
BIAS_INTRO = [
    "* Long-channel sg13_lv NMOS conducts about 25 nA per unit W/L at VGS = 0 at",
    "* fast_hot. Each input diode is therefore three strings of twenty-four",
    "* 10 um devices, W/L 1/40 on the F side, which keeps the bottom VDS near",
    "* 2.6 U_T at 2.2 nA there. The Q side is 1.5 times as wide as the F side, so",
    "* both mirrors run at nearly the same density and their copy errors cancel",
    "* in IQ/IF. The bottom area is set by the Q margin under mismatch.",
]
CASCODE_NOTE = {
    "f": "* input cascode, W/L 1/40 so it stays near saturation",
    "q": "* input cascode, 1.5 times the IF width",
}

# trim law, k(c) = (fixed + c)/steps
TRIM = dict(fixed=43, copy=16, steps=50, bits=4)
FIXED_STRINGS = (26, 28, 30)
COPY_STRINGS = (25,)
COPY_CASCODE = 12
SEGMENT = dict(w_f=1, w_q=1.5, l=10, count=2)
SWITCH = dict(w=0.3, l=0.3)
TRIM_NOTE = [
    "* The trim scales both sinks by k(c) = (43 + c)/50. A fixed output and a",
    "* 16/50 copy share the input diode. Every bottom device has the input",
    "* diode's own size and the ratios come from string counts, because in weak",
    "* inversion the model's current falls well below W/L for narrower or",
    "* shorter devices (5.16 um against 6 um gave 0.79, not 0.86). Strings of",
    "* 26, 28 and 30 give 43/50 within 0.01 %, one string of 25 gives 16/50.",
]
COPY_NOTE = [
    "* The copy's own cascode runs at the input cascode's density, so the copy",
    "* drain sits where the diode's does. The segments above it run at a",
    "* hundredth of that density and would hold the drain about 5 U_T higher.",
]
SEGMENT_NOTE = [
    "* The copy is split by sixteen equal segments on one source and one gate,",
    "* in groups of 8, 4, 2 and 1 and a spare that always dumps. Every segment",
    "* drain sits at a switch, near 0.9 V whichever way it is steered. An R-2R",
    "* divider was tried first. Its legs end at the switches while its links",
    "* stay near 0.2 V, and the legs' output conductance (6 % from 0.4 to 0.9 V)",
    "* compounded along the ladder into steps of 0.89 to 1.36 at tt.",
]
SWITCH_NOTE = [
    "* Each group is steered to the sink or to the dump at vdd, never cut. The",
    "* off switch then has its gate 0.6 V or more below both ends. At VGS = 0",
    "* it would pass more than a 50 pA step at fast_hot. The spare dumps",
    "* through a switch held on, so every group ends on the same device.",
    "* Switches are 0.3/0.3 um because an off switch at fast_hot tunnels about",
    "* 3.4 pA per um of width from its drain into the grounded gate.",
]

SECOND_PAIR_NOTE = [
    "* bias_ref2 is bias_ref with a second output pair, f_sink2 and q_sink2, for",
    "* band4 alone. Each pair feeds its own tail_bank, so every section keeps the",
    "* tail bank, diode loading and copy accuracy that it was signed off with.",
    "* The second pair repeats the first device for device on the same input",
    "* diodes, cascode gates and trim lines, so both pairs copy the trimmed",
    "* current 1:1. digsos keeps the one-pair leaf: a second pair steered to a",
    "* dump at vdd would draw another IF + IQ from the supply, about 0.1 uW at",
    "* the 8 kHz setting, in a section that has no use for it.",
    "* The input diodes also carry the gate current of the second pair's",
    "* bottom devices, so both pairs copy lower than bias_ref's one pair, by",
    "* 1.1 % at tt on both settings, 0.4 % at slow_cold, and 1.7 % and 3.7 % at",
    "* fast_hot on the 500 Hz and 8 kHz settings. The trim takes this up at 27 C,",
    "* and IQ/IF moves by less than 0.5 %.",
]

CONTROL_NOTE = [
    "* Control lines for the trim logic. trim3 to trim0 carry the code c, trim3",
    "* the most significant bit. trimK high (vdd) steers group K, 2^K segments or",
    "* 2^K/50 of each pin current, to the sinks; trimbK is its complement and",
    "* high steers the group to the dump. Exactly one line of each pair is high,",
    "* driven full swing from vdd. Both low would leave the group's drains with",
    "* no path, and they would fall toward vss; both high splits the group",
    "* between sink and dump. The reset code is 7: trim2, trim1 and trim0 high,",
    "* trim3 low, k = 1.",
]

TAIL = dict(w=8.5, l=9.5, count=3)
TAIL_INTRO = [
    "* Every unit is three 8.5/9.5 um devices in series. W/L 0.3 keeps each diode's",
    "* |VGS| above 4 U_T at 1.2 nA a unit at fast_hot, so the tails copy within",
    "* a few percent there, and the 242 um^2 a unit is set by the IQ/IF matching",
    "* budget. The Q diode and tail have 3 units against 2, so both diodes run",
    "* at the same density.",
]

# ----------------------------------------------------------------------------
# Mismatch groups
# ----------------------------------------------------------------------------

GROUPS = ("pair", "ota_nmos", "ota_pmos", "bias_ref", "tail_bank")
SPLITS = {
    "ota":  ("pair", "ota_nmos", "ota_pmos"),
    "bias": ("bias_ref", "tail_bank"),
}

# groups whose devices keep their mismatch; all of them unless main narrows it
matched = set(GROUPS)


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------


def banner(name, text):
    return [RULE, f"* {name:<26}{text}", "* typed out by spice/cells.py, do not edit", RULE, ""]


def device(fields, widths, rest, group):
    # a field as wide as its column still gets a space after it
    line = "".join(f"{field} ".ljust(width) for field, width in zip(fields, widths)) + rest
    return line if group in matched else line + " mm_ok=0"


def stack(name, drain, gate, source, bulk, model, size, node, widths, group, letters=False):
    # series devices, drain first
    count = size["count"]
    nodes = [drain] + [f"{node}_{k}" for k in range(1, count)] + [source]
    lines = []
    for k in range(count):
        suffix = chr(ord("a") + k) if letters else str(k + 1)
        if count == 1:
            suffix = ""
        fields = (f"{name}{suffix}", nodes[k], gate, nodes[k + 1], bulk)
        lines.append(device(fields, widths, f"{model} w={size['w']:g}u l={size['l']:g}u", group))
    return lines


# ----------------------------------------------------------------------------
# Wide-range OTA
# ----------------------------------------------------------------------------

OTA_WIDTHS = (9, 9, 6, 9, 6)

# heading, gate, rail, model, unit, group, (instance prefix, drain) of diode and output
OTA_MIRRORS = (
    (["* pull mirror, da to out"] + OTA_NMOS_NOTE, "da", "vss", "sg13_lv_nmos", OTA_NMOS, "ota_nmos",
     (("xmda", "da"), ("xmna", "out"))),
    (["* push mirror, db to pm, same stacks as the pull mirror"], "db", "vss", "sg13_lv_nmos", OTA_NMOS,
     "ota_nmos", (("xmdb", "db"), ("xmnb", "pm"))),
    (["* PMOS mirror, pm to out"] + OTA_PMOS_NOTE, "pm", "vdd", "sg13_lv_pmos", OTA_PMOS, "ota_pmos",
     (("xmpd", "pm"), ("xmpo", "out"))),
)


def ota(name, units):
    lines = [f".subckt {name} inp inn out tail vdd vss", ""]

    lines += ["* input pair, well tied to tail"] + PAIR_NOTE
    for side, gate in (("a", "inp"), ("b", "inn")):
        for unit in range(1, units + 1):
            fields = (f"xmp{side}{unit}", f"d{side}", gate, "tail", "tail")
            lines.append(device(fields, OTA_WIDTHS,
                                f"sg13_lv_pmos w={PAIR['w']:g}u l={PAIR['l']:g}u", "pair"))

    for heading, gate, rail, model, size, group, branches in OTA_MIRRORS:
        lines += [""] + heading
        for prefix, drain in branches:
            for unit in range(1, units + 1):
                lines += stack(f"{prefix}{unit}", drain, gate, rail, rail, model,
                               size, f"{prefix[1:]}{unit}", OTA_WIDTHS, group, letters=True)

    return lines + ["", f".ends {name}"]


def wide_ota():
    lines = banner("wide_ota.spice", "wide-range OTA, integrator and Q sizes")
    lines += OTA_INTRO + [""]
    lines += [THIN, "* Integrator OTA, two units a device", THIN, ""]
    lines += ota("wide_ota", 2) + [""]
    lines += [THIN, "* Q OTA, three units a device", THIN, ""]
    return lines + ota("wide_ota_q", 3)


# ----------------------------------------------------------------------------
# Bias reference
# ----------------------------------------------------------------------------

BIAS_WIDTHS = (11, 10, 10, 10, 5)
BIAS_PORTS = ("if_pin iq_pin f_sink q_sink trim3 trim2 trim1 trim0 "
              "trimb3 trimb2 trimb1 trimb0 vdd vss")


def strings(name, drain, gate, bottom, counts, node):
    # parallel strings of one device size, lettered from a
    lines = []
    for index, count in enumerate(counts):
        letter = chr(ord("a") + index) if len(counts) > 1 else ""
        lines += stack(f"{name}{letter}", drain, gate, "vss", "vss", "sg13_lv_nmos",
                       dict(bottom, count=count), f"{node}{letter}", BIAS_WIDTHS, "bias_ref")
    return lines


def trim_segments(side, sink, bottom, tag=""):
    """Copy, its split into equal segments and the steering switches of one output pair."""
    pin = "if_pin" if side == "f" else "iq_pin"
    bits = TRIM["bits"]
    own = f"{side}{tag}"

    lines = ["", f"* {TRIM['copy']}/{TRIM['steps']} copy and its cascode"] + COPY_NOTE
    lines += strings(f"x{own}copy", f"{own}_copy", f"{side}_gate", bottom, COPY_STRINGS, f"{own}copy")
    cascode = dict(w=BIAS[f"cascode_w_{side}"], l=BIAS["cascode_l"], count=COPY_CASCODE)
    lines += stack(f"x{own}ccopy", f"{own}_split", pin, f"{own}_copy", "vss", "sg13_lv_nmos",
                   cascode, f"{own}ccopy", BIAS_WIDTHS, "bias_ref")

    unit = dict(w=SEGMENT[f"w_{side}"], l=SEGMENT["l"], count=SEGMENT["count"])
    lines += ["", "* segments, most significant group first, then the spare"]
    groups = [(str(bit), 2 ** bit) for bit in reversed(range(bits))] + [("s", 1)]
    for name, size in groups:
        for index in range(size):
            letter = chr(ord("a") + index)
            lines += stack(f"x{own}seg{name}{letter}", f"{own}_group{name}", pin, f"{own}_split", "vss",
                           "sg13_lv_nmos", unit, f"{own}seg{name}{letter}", BIAS_WIDTHS, "bias_ref")

    switch = f"sg13_lv_nmos w={SWITCH['w']:g}u l={SWITCH['l']:g}u"
    lines += ["", "* steering pairs, trimK to the sink and trimbK to the dump"]
    for bit in reversed(range(bits)):
        node = f"{own}_group{bit}"
        for name, rail, gate in (("steer", sink, f"trim{bit}"), ("dump", "vdd", f"trimb{bit}")):
            lines.append(device((f"x{own}{name}{bit}", rail, gate, node, "vss"), BIAS_WIDTHS, switch, "bias_ref"))
    lines.append(device((f"x{own}dumps", "vdd", "vdd", f"{own}_groups", "vss"), BIAS_WIDTHS, switch, "bias_ref"))
    return lines


def output_pair(side, tag, pin, sink, cascode, bottom):
    """Fixed output with its cascode, then the trimmed copy, of one output pair."""
    own = f"{side}{tag}"
    lines = ["", f"* fixed {TRIM['fixed']}/{TRIM['steps']} output and its cascode"]
    lines += stack(f"x{own}cout", sink, pin, f"{own}_mid", "vss", "sg13_lv_nmos",
                   cascode, f"{own}cout", BIAS_WIDTHS, "bias_ref")
    lines += strings(f"x{own}out", f"{own}_mid", f"{side}_gate", bottom, FIXED_STRINGS, f"{own}out")
    return lines + trim_segments(side, sink, bottom, tag)


def bias_ref(name="bias_ref", pairs=1):
    """The pin mirrors with one trimmed output pair, or two for band4."""
    ports = BIAS_PORTS if pairs == 1 else BIAS_PORTS.replace("q_sink", "q_sink f_sink2 q_sink2")
    text = "trimmed cascoded NMOS pin mirrors" + ("" if pairs == 1 else ", two pairs")
    lines = banner(f"{name}.spice", text)
    lines += [f".subckt {name} {ports}", ""] + BIAS_INTRO + [""] + TRIM_NOTE + [""]
    if pairs == 2:
        lines += SECOND_PAIR_NOTE + [""]
    lines += SEGMENT_NOTE + [""] + SWITCH_NOTE + [""] + CONTROL_NOTE + [""]
    for side, pin, sink, label in (("f", "if_pin", "f_sink", "IF"), ("q", "iq_pin", "q_sink", "IQ")):
        lines += [THIN, f"* {label} mirror", THIN, "", CASCODE_NOTE[side]]
        cascode = dict(w=BIAS[f"cascode_w_{side}"], l=BIAS["cascode_l"], count=BIAS["cascode_count"])
        lines += stack(f"x{side}cin", pin, pin, f"{side}_gate", "vss", "sg13_lv_nmos",
                       cascode, f"{side}cin", BIAS_WIDTHS, "bias_ref")
        bottom = dict(w=BIAS[f"w_{side}"], l=BIAS["l"])
        area = bottom["w"] * bottom["l"] * BIAS["count"] * BIAS["strings"]
        lines += ["", f"* input diode, {area:g} um^2"]
        lines += strings(f"x{side}in", f"{side}_gate", f"{side}_gate", bottom,
                         (BIAS["count"],) * BIAS["strings"], f"{side}in")
        lines += output_pair(side, "", pin, sink, cascode, bottom)
        if pairs == 2:
            lines += ["", f"* second output pair into {sink}2, the first repeated device for device"]
            lines += output_pair(side, "2", pin, f"{sink}2", cascode, bottom)
        lines += [""]
    return lines + [f".ends {name}"]


def bias_ref2():
    return bias_ref("bias_ref2", pairs=2)


# ----------------------------------------------------------------------------
# Tail mirror bank
# ----------------------------------------------------------------------------

TAIL_WIDTHS = (9, 9, 9, 9, 5)
TAIL_GROUPS = (
    ("* IF diode and integrator tails",
     (("fd1", "f_diode", "f_diode"), ("fd2", "f_diode", "f_diode"),
      ("t1a", "tail1", "f_diode"), ("t1b", "tail1", "f_diode"),
      ("t2a", "tail2", "f_diode"), ("t2b", "tail2", "f_diode"))),
    ("* IQ diode and Q tail",
     (("qd1", "q_diode", "q_diode"), ("qd2", "q_diode", "q_diode"), ("qd3", "q_diode", "q_diode"),
      ("tqa", "tailq", "q_diode"), ("tqb", "tailq", "q_diode"), ("tqc", "tailq", "q_diode"))),
)


def tail_bank():
    lines = banner("tail_bank.spice", "PMOS tail mirrors for the three OTAs")
    lines += [".subckt tail_bank vdd f_diode q_diode tail1 tail2 tailq", ""] + TAIL_INTRO + [""]
    for title, group in TAIL_GROUPS:
        lines += [THIN, title, THIN, ""]
        for unit, drain, gate in group:
            lines += stack(f"x{unit}", drain, gate, "vdd", "vdd", "sg13_lv_pmos", TAIL, unit,
                           TAIL_WIDTHS, "tail_bank")
        lines += [""]
    return lines + [".ends tail_bank"]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

NETLISTS = {"bias_ref.spice": bias_ref, "bias_ref2.spice": bias_ref2, "tail_bank.spice": tail_bank, "wide_ota.spice": wide_ota}


def texts():
    return {name: "\n".join(build()) + "\n" for name, build in NETLISTS.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", type=pathlib.Path, default=pathlib.Path(__file__).parent)
    parser.add_argument("--mismatch", help="groups that keep their mismatch, with commas: "
                        + ", ".join(GROUPS + tuple(SPLITS)))
    options = parser.parse_args()

    if options.mismatch is not None:
        names = [name for name in options.mismatch.split(",") if name]
        unknown = [name for name in names if name not in GROUPS and name not in SPLITS]
        if not names or unknown:
            parser.error(f"unknown mismatch group: {', '.join(unknown) or '(none)'}")
        if options.folder.resolve() == pathlib.Path(__file__).parent.resolve():
            parser.error("variants go to another folder, never over the committed netlists")
        matched.clear()
        for name in names:
            matched.update(SPLITS.get(name, (name,)))

    options.folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts().items():
        (options.folder / name).write_text(text)


if __name__ == "__main__":
    main()
