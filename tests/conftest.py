# ============================================================================
# conftest.py               data files and command runs for the tests
# ============================================================================

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?(e[-+]?\d+)?)$")

# plain pytest from the root
sys.path.insert(0, str(ROOT))

from measure import data  # noqa: E402


def write(path, columns):
    names = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e", header=names, comments="")


class Requested(Exception):
    pass


def inputs(arguments):
    # Stops the command at its data.load call, so the file name and columns
    # come from the script itself rather than from a second list here.
    module, *options = arguments.split()
    main = importlib.import_module(f"measure.{module}").main
    with mock.patch.object(data, "load", side_effect=Requested) as load:
        with pytest.raises(Requested):
            main(options)
    _, name, columns = load.call_args.args
    return name, columns


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr

    def figures(self):
        assert self.code == 0, self.stderr
        assert self.stderr == ""
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures

    def reason(self):
        assert self.code != 0
        assert self.stdout == ""
        lines = self.stderr.splitlines()
        assert len(lines) == 1, self.stderr
        return lines[0]


@pytest.fixture
def command(tmp_path):
    def run(arguments, files=None, environment=None):
        for name, columns in (files or {}).items():
            write(tmp_path / name, columns)
        if environment is None:
            environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
        process = subprocess.run([sys.executable, "-m", *("measure." + arguments).split()],
                                 cwd=ROOT, env=environment, capture_output=True, text=True)
        return Result(process)
    return run


@pytest.fixture
def uneven():
    # seeded uneven time steps between 0.3 and 1 of the longest
    def make(stop, longest, seed=1):
        generator = np.random.default_rng(seed)
        count = int(stop / longest * 4) + 10
        time = np.concatenate(([0.0], np.cumsum(longest * generator.uniform(0.3, 1.0, count))))
        return np.append(time[time < stop], stop)
    return make
