# ============================================================================
# test_data.py              data file checks and time weighting
# ============================================================================

import os

import numpy as np
import pytest

from conftest import CASES, inputs
from measure import data

COMMANDS = [
    "ac",
    "spectrum thd --freq 400 --periods 10",
    "spectrum gain --freq 8000 --periods 10",
    "noise --low 1 --high 80000 --split 1000",
    "offset --window 1e-3",
    "step --events 0,5e-3 --amplitudes 0.4,0.02 --windows 1e-3,5e-4",
    "settle --band 5e-3 --window 1e-2",
    "power --window 1e-3",
]


# ----------------------------------------------------------------------------
# Time weighting
# ----------------------------------------------------------------------------

def test_mean_is_time_weighted():
    # a ramp sampled densely at its low end, window edges between samples
    time = np.concatenate((np.linspace(0, 0.1, 200), [0.4, 0.7, 1.0]))
    values = 2 * time
    assert data.mean(time, values, 0.05, 0.85) == pytest.approx(0.9, rel=1e-12)
    assert data.integral(time, values, 0.05, 0.85) == pytest.approx(0.72, rel=1e-12)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(data.MeasureError):
        data.mean(time, time, -0.1, 0.5)
    with pytest.raises(data.MeasureError):
        data.mean(time, time, 0.5, 1.1)


def test_stuck_guard():
    time = np.linspace(0, 1, 11)
    vin = np.full(11, 0.5)
    data.check_following(time, vin, vin + 0.029, 0.5, 1.0)
    data.check_following(time, vin, vin - 0.029, 0.5, 1.0)
    for gap in (0.031, -0.031):
        with pytest.raises(data.MeasureError):
            data.check_following(time, vin, vin + gap, 0.5, 1.0)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_good_case_passes(command):
    figures = command(f"offset --window 1e-3 --file {CASES / 'offset_good.dat'}").figures()
    assert figures == {"offset_mv": pytest.approx(5.0, abs=1e-6)}


def test_saved_node_names_are_found(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time v(in) v(lp)\n" + "".join(f" {t:e} 0.5 0.51\n" for t in range(5)))
    time, vin, lp = data.read(path, ["time", "in", "lp"])
    assert lp[0] == 0.51 and vin[0] == 0.5


@pytest.mark.parametrize("case, reason", [
    ("offset_garbled.dat", "line 7 does not parse"),
    ("offset_nan.dat", "line 8 holds NaN"),
    ("offset_truncated.dat", "line 9 has 2 fields"),
    ("offset_short.dat", "1 rows"),
    ("offset_no_lp.dat", "column lp missing"),
    ("offset_no_header.dat", "column time missing"),
    ("offset_complex.dat", "column lp named more than once"),
    ("offset_repeated.dat", "not strictly increasing"),
    ("offset_empty.dat", "empty"),
    ("offset_absent.dat", "not found"),
])
def test_bad_file_prints_nothing(command, case, reason):
    assert reason in command(f"offset --window 1e-3 --file {CASES / case}").reason()


@pytest.mark.parametrize("arguments", COMMANDS)
def test_missing_file_prints_nothing(command, arguments):
    assert "not found" in command(arguments).reason()


def readable(columns, count=10):
    values = [[row * 1e-4] + [0.5] * (len(columns) - 1) for row in range(count)]
    return " ".join(columns) + "\n" + "".join(" ".join(f"{value:e}" for value in row) + "\n" for row in values)


@pytest.mark.parametrize("arguments", COMMANDS)
def test_garbled_field_prints_nothing(command, tmp_path, arguments):
    name, columns = inputs(arguments)
    lines = readable(columns).splitlines()
    lines[6] = lines[6][:-1] + "x"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert "line 7 does not parse" in command(arguments).reason()


@pytest.mark.parametrize("arguments", COMMANDS)
def test_each_missing_column_prints_nothing(command, tmp_path, arguments):
    name, columns = inputs(arguments)
    for missing in columns:
        (tmp_path / name).write_text(readable([column for column in columns if column != missing]))
        assert f"column {missing} missing" in command(arguments).reason()


def test_no_run_folder_prints_nothing(command):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert "SIGNOFF_DIR" in command("offset --window 1e-3", environment=environment).reason()


def test_bad_option_prints_nothing(command):
    command("offset --window 1e-3", files={"tran.dat": {"time": [0, 1, 2, 3], "in": [0.5] * 4, "lp": [0.5] * 4}}).figures()
    assert command("offset --window").reason()
    assert command("offset --window 1e-3 --extra 1").reason()
    assert command("offset --win 1e-3").reason()
