# ============================================================================
# test_citime.py            core-minutes per bench from run folders
# ============================================================================

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sweeps"))

import citime  # noqa: E402


def job(root, relative, start, seconds):
    log = root / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_groups_and_totals(tmp_path):
    job(tmp_path, "spec/step8k/tt_sample_01/run.log", 1000, 60)
    job(tmp_path, "spec/step8k/tt_sample_01/post.log", 1060, 6)
    job(tmp_path, "spec/step8k/tt_sample_02/run.log", 1000, 54)
    job(tmp_path, "spec/ac500/tt/run.log", 1000, 120)
    job(tmp_path, "cells/bias_ref/extract.log", 900, 30)
    rows, core, wall = citime.summary([tmp_path])
    assert rows == [("ac500", 1, 2.0), ("step8k", 2, 2.0), ("cells: extract", 1, 0.5)]
    assert core == pytest.approx(4.5)
    assert wall == pytest.approx(220 / 60)


def test_two_roots_add(tmp_path):
    job(tmp_path / "digsos", "spec/ac500/tt/run.log", 0, 60)
    job(tmp_path / "core", "spec/ac500/tt/run.log", 0, 60)
    rows, core, _ = citime.summary([tmp_path / "digsos", tmp_path / "core"])
    assert rows == [("ac500", 2, 2.0)]
    assert core == pytest.approx(2.0)


def test_unfinished_job_fails(tmp_path):
    job(tmp_path, "spec/ac500/tt/run.log", 0, 60)
    (tmp_path / "spec/ac500/tt/run.log").unlink()
    with pytest.raises(citime.TimingError, match="did not end"):
        citime.summary([tmp_path])


@pytest.mark.parametrize("make", [lambda path: None, lambda path: path.mkdir()])
def test_empty_or_missing_folder_fails(tmp_path, make):
    make(tmp_path / "run")
    with pytest.raises(citime.TimingError):
        citime.summary([tmp_path / "run"])


def test_command_line_fails_without_figures(tmp_path, capsys):
    with pytest.raises(SystemExit, match="citime"):
        citime.main([str(tmp_path / "absent")])
