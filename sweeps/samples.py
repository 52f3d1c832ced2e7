# ============================================================================
# samples.py                mean and 3 sigma of a bench's samples
# ============================================================================

import glob
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    with open(log) as handle:
        return {match.group(1): float(match.group(2))
                for match in map(FIGURE.match, handle.read().splitlines()) if match}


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
        print(f"{name:20s} mean {mean:10.4g}   sigma {sigma:9.3g}   "
              f"mean-3sigma {mean - 3 * sigma:10.4g}   mean+3sigma {mean + 3 * sigma:10.4g}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
