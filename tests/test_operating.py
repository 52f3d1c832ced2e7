# ============================================================================
# test_operating.py         IQ/IF record of the operating range sweeps
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write
from test_step import SETTLED, expected, record

EVENT_OPTIONS = ["--events", "0,5e-3,10e-3", "--amplitudes", "0.4,0.02,-0.1", "--windows", "1e-3,5e-4,5e-4"]


def sweep(folder, uneven, runs, options=EVENT_OPTIONS):
    # one record a scale: (IQ/IF, steady tone left on BP - LP)
    deck = folder / "iq.sp"
    deck.write_text("* sweep\n.control\nforeach iq_scale " + " ".join(runs) + "\nend\n.endc\n")
    for scale, (ratio, tone) in runs.items():
        columns = record(uneven, SETTLED, tone=tone)
        columns["iq_over_if"] = np.full(len(columns["time"]), ratio)
        write(folder / f"step_{scale}.dat", columns)
    process = subprocess.run([sys.executable, "sweeps/operating.py", "iq", str(deck), *options], cwd=ROOT,
                             env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    return process


def figures(process):
    assert process.returncode == 0, process.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in process.stdout.splitlines())}


def test_boundary(tmp_path, uneven):
    # 0.2 mV of tone settles, 0.8 mV leaves 1.6 mV peak to peak and does not
    result = figures(sweep(tmp_path, uneven, {"1.00": (1.38, 0.0002), "1.04": (1.44, 0.0008)}))
    assert result["iq_over_if_1p00"] == pytest.approx(1.38)
    assert result["residual_mv_1p00"] == pytest.approx(max(expected(SETTLED, tone=0.0002)), rel=0.01)
    assert result["residual_mv_1p04"] == pytest.approx(max(expected(SETTLED, tone=0.0008)), rel=0.01)
    assert result["residual_mv_1p04"] > 1.5
    assert result["settled_iq_over_if"] == pytest.approx(1.38)
    assert result["unsettled_iq_over_if"] == pytest.approx(1.44)


def test_unsettled_below_settled_fails(tmp_path, uneven):
    process = sweep(tmp_path, uneven, {"1.00": (1.38, 0.0008), "1.04": (1.44, 0.0002)})
    assert process.returncode != 0 and process.stdout == ""
    assert "lies below" in process.stderr


def test_events_are_required(tmp_path, uneven):
    process = sweep(tmp_path, uneven, {"1.00": (1.38, 0.0002)}, options=[])
    assert process.returncode != 0 and process.stdout == ""
    assert "--events" in process.stderr


def test_missing_run_fails(tmp_path, uneven):
    process = sweep(tmp_path, uneven, {"1.00": (1.38, 0.0002), "1.04": (1.44, 0.0002)})
    assert process.returncode == 0
    os.remove(tmp_path / "step_1.04.dat")
    process = subprocess.run([sys.executable, "sweeps/operating.py", "iq", str(tmp_path / "iq.sp"), *EVENT_OPTIONS],
                             cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                             capture_output=True, text=True)
    assert process.returncode != 0 and "step_1.04.dat not found" in process.stderr
