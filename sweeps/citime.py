# ============================================================================
# citime.py                 core-minutes per bench from sign-off run folders
# ============================================================================

# Every tool that signoff starts writes its command line to LOG.cmd before it
# runs and its log to LOG when it ends, so the two modification times bound
# the job. Jobs run on one core each (ngspice with num_threads=1, Magic and
# Netgen single-threaded), so their durations add up to core-minutes.

import argparse
import os
import sys
from pathlib import Path


class TimingError(Exception):
    pass


def group(relative):
    # spec/BENCH/CORNER..., cells/CELL/TOOL.log, or another check's folder
    parts = relative.parts
    if parts[0] == "spec" and len(parts) > 2:
        return parts[1]
    if parts[0] == "cells" and len(parts) > 2:
        return f"cells: {Path(parts[-1]).stem.split('.')[0]}"
    return parts[0] if len(parts) > 1 else "run"


def jobs(root):
    root = Path(root)
    if not root.is_dir():
        raise TimingError(f"{root} is not a folder")
    found = []
    for command in sorted(root.rglob("*.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise TimingError(f"{command} has no log beside it, the job did not end")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise TimingError(f"{log} is older than its command line")
        relative = command.relative_to(root)
        found.append({"group": group(relative), "folder": str(relative.parent),
                      "start": start, "end": end})
    if not found:
        raise TimingError(f"{root} holds no job")
    return found


def summary(roots):
    totals = {}
    every = []
    for root in roots:
        for job in jobs(root):
            every.append(job)
            seconds, folders = totals.setdefault(job["group"], [0.0, set()])
            totals[job["group"]][0] = seconds + job["end"] - job["start"]
            folders.add((root, job["folder"]))
    core = sum(seconds for seconds, _ in totals.values())
    wall = max(job["end"] for job in every) - min(job["start"] for job in every)
    rows = sorted(((name, len(folders), seconds / 60) for name, (seconds, folders) in totals.items()),
                  key=lambda row: (-row[2], row[0]))
    return rows, core / 60, wall / 60


def main(arguments):
    parser = argparse.ArgumentParser(description="core-minutes per bench of sign-off run folders")
    parser.add_argument("roots", nargs="+")
    options = parser.parse_args(arguments)
    try:
        rows, core, wall = summary(options.roots)
    except TimingError as error:
        sys.exit(f"citime: {error}")

    width = max(len(name) for name, _, _ in rows)
    print(f"{'Bench':{width}s}  {'Runs':>5s}  {'Core-min':>9s}  {'Share':>6s}")
    for name, runs, minutes in rows:
        print(f"{name:{width}s}  {runs:5d}  {minutes:9.1f}  {100 * minutes / core:5.1f}%")
    print(f"{'total':{width}s}  {sum(runs for _, runs, _ in rows):5d}  {core:9.1f}  100.0%")
    print(f"wall clock of the jobs {wall:.1f} min, {core / 2:.1f} min at least on two cores")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
