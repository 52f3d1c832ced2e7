# ============================================================================
# qtrack.py                 Q against f0 at fixed IQ/IF, and IQ/IF for Q = 2
# ============================================================================

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure import ac, data  # noqa: E402
from measure.runs import command_base, folder, simulate, table, write  # noqa: E402

SETTINGS    = {"500": 500.0, "2k": 2000.0, "8k": 8000.0}
POINTS      = 9
TARGET_Q    = 2.0
LIMIT_Q     = 2.62
TOLERANCE   = 0.01
REFINEMENTS = 2
DECK        = "sweeps/qtrack.sp"
SCALE       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FIGURE      = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Settings and points
# ----------------------------------------------------------------------------

def pin_currents(root):
    path = os.path.join(root, "benches/settings.spice")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name, number, prefix in re.findall(r"\b(i[fq]_\w+)\s*=\s*([0-9.]+)([fpnum]?)", text):
        values[name] = float(number) * SCALE.get(prefix, 1.0)
    missing = [f"{kind}_{tag}" for tag in SETTINGS for kind in ("if", "iq") if f"{kind}_{tag}" not in values]
    if missing:
        raise data.MeasureError(f"{path} does not set {', '.join(missing)}")
    return values


def frequencies():
    # 500 Hz to 8 kHz in half octaves
    return 500.0 * 2 ** (np.arange(POINTS) / 2)


def source_current(currents, f0):
    # IF interpolated in log-log between the three settings
    nominal = np.log([SETTINGS[tag] for tag in SETTINGS])
    current = np.log([currents[f"if_{tag}"] for tag in SETTINGS])
    return float(np.exp(np.interp(np.log(f0), nominal, current)))


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

def pin_ratio(path):
    name = os.path.join(path, "pins.txt")
    if not os.path.isfile(name):
        raise data.MeasureError(f"{name} not found")
    with open(name) as handle:
        found = re.findall(r"iq_over_if\s*=\s*(\S+)", handle.read())
    if len(found) != 1:
        raise data.MeasureError(f"{name} holds no single iq_over_if")
    return float(found[0])


def response(path):
    frequency, bandpass, phase = table(os.path.join(path, "ac.dat"), ["frequency", "bp_mag", "bp_phase"])
    figures = ac.measure(frequency, bandpass)

    # A pole pair in the right half plane has the same magnitude as its
    # mirror, so the sign of 1/Q comes from the direction of the phase.
    turn = np.unwrap(np.radians(phase))
    if turn[-1] > turn[0]:
        figures["q_inverse"] = -figures["q_inverse"]
    figures["q"] = 1 / figures["q_inverse"]
    return figures


def run(base, name, root, current_f, ratio):
    path = folder(base, name)
    write(path, "point.spice", [".include $ROOT/benches/settings.spice",
                                f".param i_f = {current_f:.6e}  i_q = {ratio * current_f:.6e}"])
    simulate(path, DECK, root)
    return {"ratio": ratio, "pins": pin_ratio(path), **response(path)}


# ----------------------------------------------------------------------------
# Ratio for Q = 2
# ----------------------------------------------------------------------------

def ratio_for(points, target):
    # straight line in 1/Q through the two points nearest the target
    ordered = sorted(points, key=lambda point: point["ratio"])
    inverse = np.array([point["q_inverse"] for point in ordered])
    ratios = np.array([point["ratio"] for point in ordered])
    if np.any(np.diff(inverse) >= 0):
        raise data.MeasureError("1/Q does not fall as IQ/IF rises")
    goal = 1 / target
    below = np.flatnonzero(inverse <= goal)
    first = int(np.clip((below[0] if below.size else len(ordered)) - 1, 0, len(ordered) - 2))
    share = (goal - inverse[first]) / (inverse[first + 1] - inverse[first])
    return float(ratios[first] + share * (ratios[first + 1] - ratios[first])), ordered[first], ordered[first + 1]


def crossing(f0, q_inverse, target):
    # first f0 where 1/Q falls through 1/target
    goal = 1 / target
    below = np.flatnonzero(q_inverse <= goal)
    if not below.size or below[0] == 0:
        return None
    second = int(below[0])
    share = (goal - q_inverse[second - 1]) / (q_inverse[second] - q_inverse[second - 1])
    return float(np.exp(np.log(f0[second - 1]) + share * (np.log(f0[second]) - np.log(f0[second - 1]))))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    base = command_base()
    root = os.getcwd()
    currents = pin_currents(root)
    ratios = {tag: currents[f"iq_{tag}"] / currents[f"if_{tag}"] for tag in SETTINGS}
    figures = {}

    # each setting's IQ/IF over the whole range
    tracks = {tag: [] for tag in SETTINGS}
    for index, nominal in enumerate(frequencies()):
        current_f = source_current(currents, nominal)
        figures[f"if_{index}_na"] = current_f * 1e9
        for tag, ratio in ratios.items():
            point = run(base, f"ratio_{tag}_{index}", root, current_f, ratio)
            tracks[tag].append(point)
            figures[f"f0_{tag}_{index}_hz"] = point["f0_hz"]
            figures[f"q_{tag}_{index}"] = point["q"]

        # IQ/IF for Q = 2 at this IF
        points = [tracks[tag][index] for tag in SETTINGS]
        for attempt in range(REFINEMENTS):
            estimate = ratio_for(points, TARGET_Q)[0]
            point = run(base, f"q2_{index}_{attempt}", root, current_f, estimate)
            points.append(point)
            if abs(point["q"] / TARGET_Q - 1) <= TOLERANCE:
                break
        estimate, low, high = ratio_for(points, TARGET_Q)
        share = (estimate - low["ratio"]) / (high["ratio"] - low["ratio"])
        figures[f"ratio_q2_{index}"] = estimate
        figures[f"pins_q2_{index}"] = low["pins"] + share * (high["pins"] - low["pins"])
        figures[f"f0_q2_{index}_hz"] = float(np.exp(np.log(low["f0_hz"])
                                                    + share * (np.log(high["f0_hz"]) - np.log(low["f0_hz"]))))
        figures[f"q_check_{index}"] = point["q"]

    # where a fixed ratio reaches the large-signal limit
    for tag, ratio in ratios.items():
        f0 = np.array([point["f0_hz"] for point in tracks[tag]])
        q_inverse = np.array([point["q_inverse"] for point in tracks[tag]])
        figures[f"ratio_{tag}"] = ratio
        figures[f"pins_{tag}"] = tracks[tag][0]["pins"]
        figures[f"q_max_{tag}"] = float(1 / q_inverse.min())
        limit = crossing(f0, q_inverse, LIMIT_Q)
        if limit is not None:
            figures[f"limit_{tag}_hz"] = limit
    return figures


# ----------------------------------------------------------------------------
# Record for the plots
# ----------------------------------------------------------------------------

def printed(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise data.MeasureError(f"{path} holds no figures")
    return figures


def listed(figures, pattern, form):
    return "[" + ", ".join(format(figures[pattern.format(index)], form) for index in range(POINTS)) + "]"


def collect(run_folder, output, corners):
    lines = ["# " + "=" * 76,
             "# qtrack.toml               Q against f0 at fixed IQ/IF, from make qtrack",
             "# " + "=" * 76,
             "",
             f"# Generated by sweeps/qtrack.py from {run_folder}, extracted cells, no",
             "# mismatch. Ratios are IQ/IF at the bench sources. Do not edit.",
             ""]
    for corner in corners:
        figures = printed(os.path.join(run_folder, "spec", "qtrack", corner, "command.log"))
        try:
            lines += [f"[{corner}]", f"if_na  = {listed(figures, 'if_{}_na', '.4g')}"]
            for tag in SETTINGS:
                lines += [f"[{corner}.ratio_{tag}]",
                          f"ratio  = {figures[f'ratio_{tag}']:.4f}",
                          f"f0_hz  = {listed(figures, 'f0_' + tag + '_{}_hz', '.1f')}",
                          f"q      = {listed(figures, 'q_' + tag + '_{}', '.4f')}"]
            lines += [f"[{corner}.q2]",
                      f"f0_hz  = {listed(figures, 'f0_q2_{}_hz', '.1f')}",
                      f"ratio  = {listed(figures, 'ratio_q2_{}', '.4f')}",
                      f"pins   = {listed(figures, 'pins_q2_{}', '.4f')}"]
        except KeyError as error:
            raise data.MeasureError(f"{corner}: figure {error} missing") from None
        lines.append("")
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main(arguments):
    if not arguments:
        return bench()
    parser = argparse.ArgumentParser(prog="qtrack.py")
    parser.add_argument("command", choices=["collect"])
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    options = parser.parse_args(arguments)
    collect(options.run_folder, options.output, options.corners.split(","))
    return {}


if __name__ == "__main__":
    data.run(main)
