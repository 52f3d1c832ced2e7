# ============================================================================
# test_power.py             supply and bias pin power
# ============================================================================

import numpy as np
import pytest

from measure import power


def record(uneven):
    # start-up surge, then constant power
    time = uneven(0.01, 2e-5)
    surge = 5e-6 * np.exp(-time / 5e-4)
    return {"time": time, "p_vdd": 0.41e-6 + surge, "p_if": np.full(len(time), 0.05e-6),
            "p_iq": np.full(len(time), 0.07e-6) + surge / 10}


def test_known_power(uneven):
    columns = record(uneven)
    figures = power.measure(columns["time"], columns["p_vdd"], columns["p_if"], columns["p_iq"], 2e-3)
    assert figures["power_uw"] == pytest.approx(0.53, rel=1e-4)
    assert figures["vdd_uw"] == pytest.approx(0.41, rel=1e-4)
    assert figures["pins_uw"] == pytest.approx(0.12, rel=1e-4)


def test_time_weighted(uneven):
    # a ramp from 0 to 1 uW in the window, sampled densely near 0
    time = np.concatenate((np.linspace(0, 0.0081, 500), [0.009, 0.01]))
    ramp = np.clip((time - 0.008) / 0.002, 0, 1) * 1e-6
    zero = np.zeros(len(time))
    assert power.measure(time, ramp, zero, zero, 2e-3)["power_uw"] == pytest.approx(0.5, rel=1e-5)


def test_command(command, uneven):
    figures = command("power --window 2e-3", files={"tran.dat": record(uneven)}).figures()
    assert figures == {"power_uw": pytest.approx(0.53, rel=1e-4), "vdd_uw": pytest.approx(0.41, rel=1e-4),
                       "pins_uw": pytest.approx(0.12, rel=1e-4)}


def test_missing_pin_prints_nothing(command, uneven):
    columns = record(uneven)
    del columns["p_iq"]
    assert "p_iq" in command("power --window 2e-3", files={"tran.dat": columns}).reason()


def test_window_longer_than_record_prints_nothing(command, uneven):
    assert "not inside the record" in command("power --window 0.02", files={"tran.dat": record(uneven)}).reason()
