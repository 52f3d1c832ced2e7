# ============================================================================
# codeends.py               Q and step residual at the trim code ends
# ============================================================================

import collections
import glob
import os
import re
import sys

import numpy as np

import samples

SAMPLE   = re.compile(r"^(?P<corner>\w+?)_trim_code_(?P<code>[0-9.]+)_sample_(?P<number>\d+)$")
SETTLED  = 1.0
FIGURES  = {"ac500": "q", "ac8k": "q", "step8k": "bp_residual_mv"}


def figures(folder):
    path = os.path.join(folder, "post.log")
    return samples.figures(path) if os.path.isfile(path) else {}


def collect(record):
    # per bench, corner and code, the figure of every sample, None where it failed
    groups = collections.defaultdict(dict)
    for folder in sorted(glob.glob(os.path.join(record, "spec", "*", "*"))):
        bench = os.path.basename(os.path.dirname(folder))
        match = SAMPLE.match(os.path.basename(folder))
        if bench not in FIGURES or not match:
            continue
        code = int(float(match.group("code")))
        value = figures(folder).get(FIGURES[bench])
        groups[bench, code, match.group("corner")][int(match.group("number"))] = value
    return groups


def report(bench, code, corner, by_sample, count):
    values = np.array([value for value in by_sample.values() if value is not None])
    failed = len(by_sample) - len(values)
    label = f"{bench:7s} code {code:2d}  {corner:13s}"
    if len(by_sample) != count or failed:
        print(f"{label} {len(by_sample)} samples of {count}, {failed} without {FIGURES[bench]}")
    if not len(values):
        return False

    if bench.startswith("step"):
        worst, number = max((value, number) for number, value in by_sample.items() if value is not None)
        under = int(np.sum(values < SETTLED))
        print(f"{label} bp_residual_mv worst {worst:.4g} (sample {number})   "
              f"{under} of {count} under {SETTLED:g} mV")
        return under == count

    mean, sigma = values.mean(), values.std(ddof=1)
    print(f"{label} q mean {mean:.4g}   sigma {sigma:.3g}   mean-3sigma {mean - 3 * sigma:.4g}   "
          f"mean+3sigma {mean + 3 * sigma:.4g}   range {values.min():.4g} to {values.max():.4g}")
    return len(by_sample) == count and not failed


def main(count, records):
    groups = {}
    for record in records:
        groups.update(collect(record))
    if not groups:
        sys.exit(f"no sample folders under {', '.join(records)}")
    good = [report(*key, groups[key], count) for key in sorted(groups)]
    return 0 if all(good) else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: codeends.py SAMPLES RECORD...")
    sys.exit(main(int(sys.argv[1]), sys.argv[2:]))
