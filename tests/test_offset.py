# ============================================================================
# test_offset.py            lowpass DC offset to input
# ============================================================================

import numpy as np
import pytest

from measure import offset


def record(uneven, level, drift=0.0):
    # LP - IN drifts linearly in the final 2 ms, sampled densely where it is low
    time = uneven(0.02, 2e-5)
    time = np.unique(np.concatenate((time, np.linspace(0.018, 0.0185, 400))))
    vin = 0.5 + 0.01 * np.sin(2 * np.pi * 50 * time)
    lp = vin + level + drift * (time - 0.019) / 0.002 - 0.3 * np.exp(-time / 1e-3)
    return time, vin, lp


@pytest.mark.parametrize("level", [0.005, -0.007])
def test_known_offset(uneven, level):
    time, vin, lp = record(uneven, level, drift=0.002)
    assert offset.measure(time, vin, lp, 2e-3)["offset_mv"] == pytest.approx(level * 1e3, abs=0.01)


def test_command(command, uneven):
    time, vin, lp = record(uneven, 0.005)
    figures = command("offset --window 2e-3", files={"tran.dat": {"time": time, "in": vin, "lp": lp}}).figures()
    assert figures == {"offset_mv": pytest.approx(5.0, abs=0.01)}


@pytest.mark.parametrize("level", [0.040, -0.040])
def test_stuck_prints_nothing(command, uneven, level):
    time, vin, lp = record(uneven, level)
    reason = command("offset --window 2e-3", files={"tran.dat": {"time": time, "in": vin, "lp": lp}}).reason()
    assert "stuck" in reason


def test_window_longer_than_record_prints_nothing(command, uneven):
    time, vin, lp = record(uneven, 0.005)
    reason = command("offset --window 0.05", files={"tran.dat": {"time": time, "in": vin, "lp": lp}}).reason()
    assert "not inside the record" in reason
