# ============================================================================
# test_step.py              bandpass residual after input steps
# ============================================================================

import numpy as np
import pytest

from measure import data, step

EVENTS = [0.0, 5e-3, 10e-3]
AMPLITUDES = [0.4, 0.02, -0.1]
STOP = 15e-3
WINDOWS = [1e-3, 0.5e-3, 0.5e-3]
OMEGA = 2 * np.pi * 8000
ARGUMENTS = "step --events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4,5e-4"
SETTLED = (5e-4, 5e-4, 5e-4)


def difference(time, decays, tone=0.0, rings=AMPLITUDES):
    # rings on a 5 mV level, the first from the initial condition
    result = 0.005 + tone * np.sin(2 * np.pi * 3000 * time)
    for number, (event, amplitude, decay) in enumerate(zip(EVENTS, rings, decays)):
        age = np.clip(time - event, 0, None)
        shape = np.cos(OMEGA * age) if number == 0 else np.sin(OMEGA * age)
        result = result + np.where(time >= event, amplitude * np.exp(-age / decay) * shape, 0)
    return result


def record(uneven, decays, tone=0.0, gap=0.002, rings=AMPLITUDES):
    # the simulator places a time point at every source corner
    time = np.union1d(uneven(STOP, 1 / (8000 * 40)), EVENTS)
    vin = 0.5 + 0.02 * np.clip((time - EVENTS[1]) / 1e-5, 0, 1) - 0.1 * np.clip((time - EVENTS[2]) / 1e-5, 0, 1)
    lp = vin + gap
    return {"time": time, "in": vin, "bp": lp + difference(time, decays, tone, rings), "lp": lp}


def expected(decays, tone=0.0):
    ends = EVENTS[1:] + [STOP]
    return [np.ptp(difference(np.linspace(end - window, end, 200001), decays, tone)) * 1e3
            for end, window in zip(ends, WINDOWS)]


def expected_recovery(decays):
    time = np.linspace(0, EVENTS[1], 400001)
    values = difference(time, decays)
    settled = np.mean(values[time >= EVENTS[1] - WINDOWS[0]])
    return time[np.flatnonzero(np.abs(values - settled) > 1e-3)[-1]] * 1e3


def run(columns):
    return step.measure(columns["time"], columns["in"], columns["bp"], columns["lp"], EVENTS, AMPLITUDES, WINDOWS)


@pytest.mark.parametrize("decays, worst", [((7e-4, 5e-4, 5e-4), 1), ((5e-4, 5e-4, 1e-3), 3)])
def test_worst_interval(uneven, decays, worst):
    figures = run(record(uneven, decays))
    residuals = expected(decays)
    assert max(residuals) == residuals[worst - 1]
    assert figures["bp_residual_mv"] == pytest.approx(residuals[worst - 1], rel=0.01)
    for number, value in enumerate(residuals, 1):
        assert figures[f"residual_{number}_mv"] == pytest.approx(value, rel=0.01)


def test_command(command, uneven):
    decays = (7e-4, 5e-4, 5e-4)
    figures = command(ARGUMENTS, files={"tran.dat": record(uneven, decays)}).figures()
    assert list(figures) == ["bp_residual_mv", "residual_1_mv", "residual_2_mv", "residual_3_mv", "recovery_ms"]
    assert figures["bp_residual_mv"] == pytest.approx(max(expected(decays)), rel=0.01)


@pytest.mark.parametrize("decays", [(3e-4, 5e-4, 5e-4), (7e-4, 5e-4, 5e-4)])
def test_recovery(uneven, decays):
    figures = run(record(uneven, decays))
    assert figures["recovery_ms"] == pytest.approx(expected_recovery(decays), abs=0.01)


def test_windows_per_event(uneven):
    # a 0.25 ms window on the last event sees the same decay later in its interval
    decays = (5e-4, 5e-4, 1e-3)
    columns = record(uneven, decays)
    wide = step.measure(columns["time"], columns["in"], columns["bp"], columns["lp"], EVENTS, AMPLITUDES,
                        [1e-3, 0.5e-3, 1e-3])
    narrow = run(columns)
    assert wide["residual_1_mv"] == pytest.approx(narrow["residual_1_mv"])
    assert wide["residual_3_mv"] > narrow["residual_3_mv"]


def test_steady_tone_is_not_hidden(command, uneven):
    decays = (5e-4, 5e-4, 5e-4)
    figures = command(ARGUMENTS, files={"tran.dat": record(uneven, decays, tone=0.001)}).figures()
    assert figures["bp_residual_mv"] == pytest.approx(max(expected(decays, tone=0.001)), rel=0.01)
    assert figures["bp_residual_mv"] > 1.9


# ----------------------------------------------------------------------------
# Records that print nothing
# ----------------------------------------------------------------------------

def test_unrecovered_prints_nothing(command, uneven):
    columns = record(uneven, (2e-3, 5e-4, 5e-4))
    assert "not within 1 mV" in command(ARGUMENTS, files={"tran.dat": columns}).reason()


def test_dead_section_prints_nothing(command, uneven):
    columns = record(uneven, SETTLED)
    columns["bp"] = columns["lp"] + 0.005
    assert "does not respond" in command(ARGUMENTS, files={"tran.dat": columns}).reason()


def test_dead_after_start_prints_nothing(command, uneven):
    columns = record(uneven, SETTLED, rings=[0.4, 0, 0])
    assert "event 2" in command(ARGUMENTS, files={"tran.dat": columns}).reason()


def test_weak_step_response_prints_nothing(command, uneven):
    columns = record(uneven, SETTLED)
    arguments = "step --events 0,5e-3,10e-3 --amplitudes 0.4,0.2,-0.1 --windows 1e-3,5e-4,5e-4"
    assert "event 2" in command(arguments, files={"tran.dat": columns}).reason()


@pytest.mark.parametrize("gap", [0.040, -0.040])
def test_stuck_prints_nothing(command, uneven, gap):
    columns = record(uneven, SETTLED, gap=gap)
    assert "stuck" in command(ARGUMENTS, files={"tran.dat": columns}).reason()


@pytest.mark.parametrize("arguments, reason", [
    ("--events 0,5e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4", "same"),
    ("--events 0,10e-3,5e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4,5e-4", "rise"),
    ("--events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,6e-3,5e-4", "window"),
    ("--events 0,5e-3,16e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4,5e-4", "window"),
    ("--events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4", "one each"),
    ("--events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4,5e-4,5e-4", "one each"),
    ("--events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --windows 1e-3,0,5e-4", "positive"),
    ("--events 0,5e-3,10e-3 --amplitudes 0.4,0.02,-0.1 --window 5e-4", "windows"),
    ("--events 0,5e-3,x --amplitudes 0.4,0.02,-0.1 --windows 1e-3,5e-4,5e-4", "events"),
])
def test_bad_events_print_nothing(command, uneven, arguments, reason):
    columns = record(uneven, SETTLED)
    assert reason in command(f"step {arguments}", files={"tran.dat": columns}).reason()


# ----------------------------------------------------------------------------
# Time points placed by the simulator's step control
# ----------------------------------------------------------------------------

COARSE = 1 / (8000 * 16)
FINE = COARSE / 25
RIPPLES = (0.8e-3, 0.2e-3, 0.35e-3)
SPIKES = (0.9e-3, 3e-3, 3e-3)


def controlled():
    # Points every 1/16 of a period, dense after each edge and at the start of
    # the first window, where a mean over samples would be pulled upward.
    ends = EVENTS[1:] + [STOP]
    dense = [np.arange(event, event + 0.1e-3, FINE) for event in EVENTS]
    dense.append(np.arange(ends[0] - WINDOWS[0], ends[0] - WINDOWS[0] + 8 * COARSE, FINE))
    time = np.unique(np.round(np.concatenate([np.arange(0, STOP + COARSE / 2, COARSE), *dense]), 12))

    # piecewise linear, corners on the points, so the answer is exact
    difference = np.full(time.shape, 0.005)
    for number, (event, end, window, ripple, spike, pulse) in enumerate(
            zip(EVENTS, ends, WINDOWS, RIPPLES, SPIKES, AMPLITUDES)):
        if number == 0:
            difference += np.interp(time, [0, 0.5e-3], [pulse, 0], right=0)
        else:
            difference += np.interp(time, event + np.array([0, 0.05e-3, 0.5e-3]), [0, pulse, 0], left=0, right=0)

        # a triangle ripple filling the window, and a spike one point before it
        # The first spike stays inside the 1 mV band, so the recovery ends at the pulse.
        start = end - window
        corners = start + COARSE * np.arange(0, round(window / COARSE) + 1, 4)
        levels = ripple * np.resize([0, 1, 0, -1], len(corners))
        difference += np.interp(time, corners, levels, left=0, right=0)
        difference += np.interp(time, start - COARSE * np.array([2, 1, 0]), [0, spike, 0], left=0, right=0)

    vin = 0.5 + 0.02 * np.clip((time - EVENTS[1]) / 1e-5, 0, 1) - 0.1 * np.clip((time - EVENTS[2]) / 1e-5, 0, 1)
    lp = vin + 0.002
    return {"time": time, "in": vin, "bp": lp + difference, "lp": lp}


def test_step_control_points(command):
    # Each residual is the ripple of its own window, the spike just before it
    # lies outside, and the settled level is the time mean of 5 mV. A mean
    # over samples sits 0.2 mV high and puts the ripple's troughs outside the
    # 1 mV band, so the recovery would not end at the pulse.
    columns = controlled()
    assert np.ptp(np.diff(columns["time"])) > 20 * FINE
    figures = command(ARGUMENTS, files={"tran.dat": columns}).figures()
    for number, ripple in enumerate(RIPPLES, 1):
        assert figures[f"residual_{number}_mv"] == pytest.approx(2 * ripple * 1e3, rel=1e-4)
    assert figures["bp_residual_mv"] == pytest.approx(1.6, rel=1e-4)
    assert figures["recovery_ms"] == pytest.approx(0.5, abs=1e-4)


def test_step_control_sample_mean_differs():
    # the guard of the test above: the dense points do bias a mean over samples
    columns = controlled()
    time, values = columns["time"], columns["bp"] - columns["lp"]
    inside = (time >= EVENTS[1] - WINDOWS[0]) & (time <= EVENTS[1])
    assert np.mean(values[inside]) - 0.005 > 0.15e-3
    assert data.mean(time, values, EVENTS[1] - WINDOWS[0], EVENTS[1]) == pytest.approx(0.005, abs=1e-9)
