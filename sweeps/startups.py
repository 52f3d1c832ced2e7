# ============================================================================
# startups.py               start-up settling and operating point records
# ============================================================================

import glob
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from measure import data, settle  # noqa: E402
from samples import figures as figure_lines  # noqa: E402

# ngspice notes on the way to an operating point, the last rung first
RUNGS = [("Transient op finished successfully", "transient op (optran)"),
         ("Source stepping completed",          "source stepping"),
         ("gmin stepping completed",            "gmin stepping")]
NOTES = re.compile(r"stepping|Transient op")


# ----------------------------------------------------------------------------
# Settling after an event
# ----------------------------------------------------------------------------

def event(text):
    name, _, time = text.partition("=")
    if not re.fullmatch(r"[a-z]+", name):
        raise data.MeasureError(f"--after {text}: NAME=TIME expected")
    return name, float(time)


def settle_figures(arguments):
    parser = data.parser()
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--window", type=float, required=True)
    parser.add_argument("--after", type=event, action="append", default=[])
    options = parser.parse_args(arguments)

    time, vin, bp, lp = data.load(options, "tran.dat", ["time", "in", "bp", "lp"])
    figures = settle.measure(time, vin, bp, lp, options.band, options.window)
    for name, moment in options.after:
        figures[f"settle_after_{name}_ms"] = figures["settle_ms"] - moment * 1e3
    return figures


# ----------------------------------------------------------------------------
# Summary of a run folder
# ----------------------------------------------------------------------------

def operating_point(log):
    with open(log) as handle:
        notes = [line.strip().removeprefix("Note: ").removeprefix("Warning: ")
                 for line in handle if NOTES.search(line)]
    for marker, rung in RUNGS:
        if any(marker in note for note in notes):
            return rung, notes
    return ("direct Newton" if not notes else "unresolved"), notes


def figures(log):
    if not os.path.isfile(log):
        return {}, "no post.log"
    found = figure_lines(log)
    if found:
        return found, ""
    with open(log) as handle:
        return found, " ".join(handle.read().splitlines())[:120]


def summary(folder):
    runs = sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "run.log")))
    if not runs:
        sys.exit(f"{folder}: no run folders")
    status = 0
    for log in runs:
        run = os.path.dirname(log)
        bench, corner = run.split(os.sep)[-2:]
        rung, notes = operating_point(log)
        found, problem = figures(os.path.join(run, "post.log"))
        settled = "  ".join(f"{name} {value:g}" for name, value in found.items()) or problem
        if not found:
            status = 1
        print(f"{bench:18s} {corner:10s} {settled:48s} op: {rung} [{'; '.join(notes)}]")
    return status


if __name__ == "__main__":
    if sys.argv[1:2] == ["settle"]:
        sys.argv.pop(1)
        data.run(settle_figures)
    elif sys.argv[1:2] == ["summary"] and len(sys.argv) == 3:
        sys.exit(summary(sys.argv[2]))
    else:
        sys.exit("usage: startups.py settle --band B --window W [--after NAME=TIME] | summary FOLDER")
