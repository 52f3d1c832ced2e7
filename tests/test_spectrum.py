# ============================================================================
# test_spectrum.py          lowpass THD and bandpass gain of a tone
# ============================================================================

import numpy as np
import pytest

from measure import spectrum

TONE = 400.0
PERIOD = 1 / TONE
OMEGA = 2 * np.pi * TONE
AMPLITUDE = 0.025


def record(uneven, harmonics, gap=0.002, longest=PERIOD / 120, periods=20):
    time = uneven(periods * PERIOD, longest)
    vin = 0.5 + AMPLITUDE * np.sin(OMEGA * time)
    lp = 0.5 + gap + AMPLITUDE * np.sin(OMEGA * time - 0.4)
    for order, level_dbc in harmonics.items():
        lp += AMPLITUDE * 10 ** (level_dbc / 20) * np.sin(order * OMEGA * time + order)
    return time, vin, lp


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def test_known_harmonics(uneven):
    time, vin, lp = record(uneven, {2: -60, 3: -50})
    figures = spectrum.thd(time, vin, lp, TONE, 10)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-6 + 1e-5), abs=0.1)
    assert figures["lp_amplitude_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=1e-3)


def test_harmonic_ten_at_minus_80(uneven):
    time, vin, lp = record(uneven, {10: -80}, longest=PERIOD / 100)
    assert spectrum.thd(time, vin, lp, TONE, 10)["thd_dbc"] == pytest.approx(-80, abs=0.1)


def test_harmonic_eleven_is_left_out(uneven):
    time, vin, lp = record(uneven, {3: -50, 11: -40})
    assert spectrum.thd(time, vin, lp, TONE, 10)["thd_dbc"] == pytest.approx(-50, abs=0.1)


def step_controlled(short, seed=2):
    # ngspice under step control: most steps at the maximum, a few cut short
    # at random, and the window entered at ten times the resolution
    generator = np.random.default_rng(seed)
    longest = 0.99 * PERIOD / 100
    fine = np.arange(0, 10.5 * PERIOD, longest / 10)
    steps = np.full(int(10 * PERIOD / longest), longest)
    steps[generator.choice(len(steps), 30, replace=False)] *= short
    coarse = fine[-1] + np.cumsum(steps)
    return np.append(np.concatenate((fine, coarse[coarse < 20 * PERIOD])), 20 * PERIOD)


@pytest.mark.parametrize("short", [0.1, 1e-6])
def test_step_controlled_record(short):
    time = step_controlled(short)
    vin = 0.5 + AMPLITUDE * np.sin(OMEGA * time)
    lp = 0.5 + AMPLITUDE * np.sin(OMEGA * time - 0.4) + 1e-3 * AMPLITUDE * np.sin(2 * OMEGA * time)
    lp += 1e-4 * AMPLITUDE * np.sin(10 * OMEGA * time + 1)
    bp = lp + 1.9 * AMPLITUDE * np.sin(OMEGA * time - 1.1)
    figures = spectrum.thd(time, vin, lp, TONE, 10)
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-6 + 1e-8), abs=0.01)
    assert figures["lp_amplitude_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=1e-4)
    assert spectrum.gain(time, vin, bp, lp, TONE, 10)["bp_gain"] == pytest.approx(1.9, rel=1e-4)


def test_thd_command(command, uneven):
    time, vin, lp = record(uneven, {2: -60, 3: -50})
    figures = command("spectrum thd --freq 400 --periods 10",
                      files={"tran.dat": {"time": time, "in": vin, "lp": lp}}).figures()
    assert figures.keys() == {"thd_dbc", "lp_amplitude_mv"}
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-6 + 1e-5), abs=0.1)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def test_known_gain(uneven):
    time, vin, lp = record(uneven, {})
    bp = lp + 0.004 + 1.9 * AMPLITUDE * np.sin(OMEGA * time - 1.1) + 0.002 * np.sin(3 * OMEGA * time)
    assert spectrum.gain(time, vin, bp, lp, TONE, 10)["bp_gain"] == pytest.approx(1.9, rel=1e-3)


def test_gain_command(command, uneven):
    time, vin, lp = record(uneven, {})
    bp = lp + 1.9 * AMPLITUDE * np.sin(OMEGA * time + 2.0)
    figures = command("spectrum gain --freq 400 --periods 10",
                      files={"tran.dat": {"time": time, "in": vin, "bp": bp, "lp": lp}}).figures()
    assert figures == {"bp_gain": pytest.approx(1.9, rel=1e-3)}


# ----------------------------------------------------------------------------
# Records that print nothing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["thd", "gain"])
@pytest.mark.parametrize("change, reason", [
    ({"gap": 0.040}, "stuck"),
    ({"gap": -0.040}, "stuck"),
    ({"periods": 8}, "not inside the record"),
    ({"longest": PERIOD / 60}, "time step"),
])
def test_bad_record_prints_nothing(command, uneven, mode, change, reason):
    time, vin, lp = record(uneven, {3: -50}, **change)
    columns = {"time": time, "in": vin, "bp": lp + vin - 0.5, "lp": lp}
    assert reason in command(f"spectrum {mode} --freq 400 --periods 10", files={"tran.dat": columns}).reason()


def test_no_tone_prints_nothing(command, uneven):
    time = uneven(20 * PERIOD, PERIOD / 120)
    flat = np.full(len(time), 0.5)
    columns = {"time": time, "in": flat, "bp": flat, "lp": flat}
    assert "no tone" in command("spectrum thd --freq 400 --periods 10", files={"tran.dat": columns}).reason()
    assert "no tone" in command("spectrum gain --freq 400 --periods 10", files={"tran.dat": columns}).reason()


def test_missing_column_prints_nothing(command, uneven):
    time, vin, lp = record(uneven, {})
    assert "bp" in command("spectrum gain --freq 400 --periods 10",
                           files={"tran.dat": {"time": time, "in": vin, "lp": lp}}).reason()
