# ============================================================================
# data.py                   data files, windows and section guards
# ============================================================================

import argparse
import math
import os
import sys

import numpy as np

STUCK_LIMIT = 0.030
FEWEST_ROWS = 4


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parser():
    result = Parser(allow_abbrev=False)
    result.add_argument("--file")
    return result


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def locate(option, name):
    if option is not None:
        path = option
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    else:
        raise MeasureError(f"no --file given and SIGNOFF_DIR not set for {name}")
    if not os.path.isfile(path):
        raise MeasureError(f"{path} not found")
    return path


def read(path, names):
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1]

    # columns by name
    # A plain node may be saved as v(name), so both spellings are accepted.
    # A complex vector gives two columns of one name and is refused.
    indices = []
    for name in names:
        matches = [index for index, column in enumerate(header) if column in (name, f"v({name})")]
        if len(matches) != 1:
            problem = "missing" if not matches else "named more than once"
            raise MeasureError(f"column {name} {problem} in {path}")
        indices.append(matches[0])

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} does not parse") from None
    if len(rows) < FEWEST_ROWS:
        raise MeasureError(f"{path} has {len(rows)} rows, {FEWEST_ROWS} needed")

    # values
    table = np.array(rows)[:, indices]
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path} line {lines[1 + int(np.argmax(bad))][0]} holds NaN or infinity")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{names[0]} in {path} is not strictly increasing")
    return [table[:, column] for column in range(len(names))]


def load(options, name, columns):
    return read(locate(options.file, name), columns)


# ----------------------------------------------------------------------------
# Windows and time weighting
# ----------------------------------------------------------------------------

def span(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the record ({time[0]:g} s to {time[-1]:g} s)")


def clip(time, values, start, stop):
    span(time, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def integral(time, values, start, stop):
    time, values = clip(time, values, start, stop)
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def final(time, window):
    if not window > 0:
        raise MeasureError(f"window {window:g} s is not positive")
    return time[-1] - window, time[-1]


# ----------------------------------------------------------------------------
# Section guards
# ----------------------------------------------------------------------------

def check_following(time, vin, lp, start, stop):
    gap = mean(time, lp, start, stop) - mean(time, vin, start, stop)
    if abs(gap) > STUCK_LIMIT:
        raise MeasureError(f"LP ends {gap * 1e3:.1f} mV from IN, the section is stuck")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(main):
    # Every failure, expected or not, becomes one line on stderr and no figure.
    np.seterr(divide="raise", over="raise", invalid="raise")
    try:
        figures = main(sys.argv[1:])
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except Exception as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}".replace("\n", " "), file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
