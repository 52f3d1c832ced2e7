# ============================================================================
# test_settle.py            start-up settling of LP and BP - LP
# ============================================================================

import numpy as np
import pytest

from measure import settle

BAND = 0.005
WINDOW = 0.01
STOP = 0.06
ARGUMENTS = "settle --band 5e-3 --window 1e-2"


def lowpass(time, decay, gap=0.003):
    return 0.5 + gap - 0.5 * np.exp(-time / decay)


def difference(time, decay, ring=0.0):
    return -0.004 + 0.2 * np.exp(-time / decay) * np.cos(2 * np.pi * ring * time)


def record(uneven, lp_decay, bp_decay, ring=0.0, gap=0.003, longest=2e-5, seed=1):
    time = uneven(STOP, longest, seed)
    vin = np.full(len(time), 0.5)
    lp = lowpass(time, lp_decay, gap)
    return {"time": time, "in": vin, "bp": lp + difference(time, bp_decay, ring), "lp": lp}


def run(columns):
    return settle.measure(columns["time"], columns["in"], columns["bp"], columns["lp"], BAND, WINDOW)


@pytest.mark.parametrize("lp_decay, bp_decay, expected", [
    (3e-3, 1.5e-3, 3e-3 * np.log(0.5 / BAND)),
    (1e-3, 4e-3, 4e-3 * np.log(0.2 / BAND)),
])
def test_latest_signal_decides(uneven, lp_decay, bp_decay, expected):
    assert run(record(uneven, lp_decay, bp_decay))["settle_ms"] == pytest.approx(expected * 1e3, rel=0.005)


def test_crossing_between_coarse_samples(uneven):
    # the last sample outside the band is 0.74 ms before the crossing
    columns = record(uneven, 3e-3, 1.5e-3, longest=1e-3, seed=7)
    assert run(columns)["settle_ms"] == pytest.approx(3 * np.log(0.5 / BAND), rel=0.005)


def test_ringing_crosses_both_edges(uneven):
    # last time outside the band, from a fine grid of the same waveform
    fine = np.linspace(0, STOP, 3000001)
    outside = np.abs(difference(fine, 4e-3, ring=500) + 0.004) > BAND
    expected = fine[np.flatnonzero(outside)[-1]]
    assert run(record(uneven, 1e-3, 4e-3, ring=500))["settle_ms"] == pytest.approx(expected * 1e3, rel=0.005)


def test_final_value_is_the_window_mean(uneven):
    # a steady 2 mV ripple on LP that ends at its crest
    columns = record(uneven, 3e-3, 1.5e-3)
    ripple = 0.002 * np.cos(2 * np.pi * 100 * columns["time"])
    columns["lp"] = columns["lp"] + ripple
    columns["bp"] = columns["bp"] + ripple
    fine = np.linspace(0, STOP, 3000001)
    outside = np.abs(lowpass(fine, 3e-3) + 0.002 * np.cos(2 * np.pi * 100 * fine) - 0.503) > BAND
    expected = fine[np.flatnonzero(outside)[-1]]
    assert run(columns)["settle_ms"] == pytest.approx(expected * 1e3, rel=0.005)


def test_command(command, uneven):
    figures = command(ARGUMENTS, files={"tran.dat": record(uneven, 3e-3, 1.5e-3)}).figures()
    assert figures == {"settle_ms": pytest.approx(3 * np.log(0.5 / BAND), rel=0.005)}


def test_slow_bandpass_prints_nothing(command, uneven):
    assert "undecided" in command(ARGUMENTS, files={"tran.dat": record(uneven, 1e-3, 30e-3)}).reason()


def test_wobbling_lowpass_prints_nothing(command, uneven):
    columns = record(uneven, 3e-3, 1.5e-3)
    wobble = 0.008 * np.sin(2 * np.pi * 100 * columns["time"])
    columns["lp"] = columns["lp"] + wobble
    columns["bp"] = columns["bp"] + wobble
    assert "undecided" in command(ARGUMENTS, files={"tran.dat": columns}).reason()


@pytest.mark.parametrize("gap", [0.040, -0.040])
def test_stuck_prints_nothing(command, uneven, gap):
    assert "stuck" in command(ARGUMENTS, files={"tran.dat": record(uneven, 3e-3, 1.5e-3, gap=gap)}).reason()


def test_bad_band_prints_nothing(command, uneven):
    assert "band" in command("settle --band 0 --window 1e-2", files={"tran.dat": record(uneven, 3e-3, 1.5e-3)}).reason()
