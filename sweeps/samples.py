# ============================================================================
# samples.py                sample statistics of a bench's figures
# ============================================================================

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from measure import data, trim  # noqa: E402

FIGURE  = re.compile(r"^(\w+) = (\S+)$")
RUN     = re.compile(r"^trim_(\w+)_c(\d+)$")

# The error after trim is a quantization error bounded by the step, which a
# normal fit overstates, so it is given as its range alone.
BOUNDED = re.compile(r"^f0_error_\w+_pct$")


def figures(log):
    with open(log) as handle:
        return {match.group(1): float(match.group(2))
                for match in map(FIGURE.match, handle.read().splitlines()) if match}


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def trim_f0(sample):
    measured = {tag: {} for tag in trim.SETTINGS}
    for path in glob.glob(os.path.join(sample, "trim_*")):
        match = RUN.match(os.path.basename(path))
        if match and match.group(1) in measured:
            measured[match.group(1)][int(match.group(2))] = trim.response(path)["f0_hz"]
    return measured


def step(known, target, code):
    # the pair around the target, or at an end the kept code and its neighbour
    ordered = sorted(known)
    for left, right in zip(ordered, ordered[1:]):
        if right - left == 1 and (known[left] - target) * (known[right] - target) <= 0:
            return 100 * abs(known[right] - known[left]) / target
    for other in (code - 1, code + 1):
        if other in known:
            return 100 * abs(known[code] - known[other]) / target
    return None


def tracking(samples, runs):
    error = {tag: np.array([run[f"f0_error_{tag}_pct"] for run in runs]) for tag in trim.SETTINGS}
    larger = np.max([np.abs(values) for values in error.values()], axis=0)
    moved = error["8k"] - error[trim.SEARCHED]
    mean, sigma = moved.mean(), moved.std(ddof=1)

    # step of the law at the codes that bracket each setting's target
    steps = {tag: [] for tag in trim.SETTINGS}
    for sample, run in zip(samples, runs):
        measured = trim_f0(sample)
        for tag, (_, _, target) in trim.SETTINGS.items():
            value = step(measured[tag], target, int(run["code"]))
            if value is not None:
                steps[tag].append(value)
    if len(steps[trim.SEARCHED]) != len(runs):
        sys.exit(f"{os.path.dirname(samples[0])}: no step of the law in some samples")
    largest = max(max(values) for values in steps.values() if values)
    bound = (largest + abs(mean) + 3 * sigma) / 2

    print(f"{'tracking_pct':20s} mean {mean:10.4g}   sigma {sigma:9.3g}   "
          f"min {moved.min():10.4g}   max {moved.max():10.4g}   (f0_error_8k_pct - f0_error_500_pct)")
    for tag, values in steps.items():
        if values:
            print(f"{'step_' + tag + '_pct':20s} min {min(values):10.4g}   max {max(values):10.4g}   "
                  f"({len(values)} samples)")
    print(f"{'larger_error_pct':20s} min {larger.min():10.4g}   max {larger.max():10.4g}")
    print(f"{'bound_pct':20s} {bound:.4g}   (largest step + |mean| + 3 sigma of the tracking) / 2")


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def main(folder, corner, count):
    logs = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*", "command.log")))
    if len(logs) != count:
        sys.exit(f"{folder}: {len(logs)} sample logs at {corner}, {count} expected")
    runs = [figures(log) for log in logs]
    names = list(runs[0])
    if any(list(run) != names for run in runs):
        sys.exit(f"{folder}: the samples do not print the same figures")
    for name in names:
        values = np.array([run[name] for run in runs])
        mean, sigma = values.mean(), values.std(ddof=1)
        line = (f"{name:20s} mean {mean:10.4g}   sigma {sigma:9.3g}   "
                f"min {values.min():10.4g}   max {values.max():10.4g}")
        if not BOUNDED.match(name):
            line += f"   mean-3sigma {mean - 3 * sigma:10.4g}   mean+3sigma {mean + 3 * sigma:10.4g}"
        print(line)

    if all(f"f0_error_{tag}_pct" in names for tag in trim.SETTINGS):
        try:
            tracking([os.path.dirname(log) for log in logs], runs)
        except data.MeasureError as error:
            sys.exit(f"{folder}: {error}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
