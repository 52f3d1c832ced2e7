# ============================================================================
# test_ac.py                bandpass f0, Q and peak gain
# ============================================================================

import numpy as np
import pytest

from measure import ac

F0 = 1234.0
Q = 1.7


def sweep(start, stop, quality=Q, points=20):
    frequency = start * 10 ** (np.arange(int(np.log10(stop / start) * points) + 1) / points)
    s = 1j * frequency / F0
    denominator = s ** 2 + s / quality + 1
    # BP - LP over IN peaks at Q, LP over IN is the plain lowpass
    return {"frequency": frequency, "bp_mag": np.abs(s / denominator), "lp_mag": np.abs(1 / denominator)}


def test_known_section():
    columns = sweep(10.3, 1e5)
    figures = ac.measure(columns["frequency"], columns["bp_mag"])
    assert figures["f0_hz"] == pytest.approx(F0, rel=0.005)
    assert figures["q"] == pytest.approx(Q, rel=0.01)
    assert figures["q_inverse"] == pytest.approx(1 / Q, rel=0.01)
    assert figures["peak_gain"] == pytest.approx(Q, rel=0.01)


@pytest.mark.parametrize("quality", [0.9, 2.7, 4.0])
def test_other_q(quality):
    # a sharper peak needs a finer sweep
    columns = sweep(10.3, 1e5, quality, points=50)
    assert ac.measure(columns["frequency"], columns["bp_mag"])["q"] == pytest.approx(quality, rel=0.01)


def test_command(command):
    figures = command("ac", files={"ac.dat": sweep(10.3, 1e5)}).figures()
    assert figures.keys() == {"f0_hz", "q", "q_inverse", "peak_gain"}
    assert figures["f0_hz"] == pytest.approx(F0, rel=0.005)
    assert figures["q"] == pytest.approx(Q, rel=0.01)


@pytest.mark.parametrize("start, stop, reason", [
    (10.3, 1000, "end of the sweep"),
    (2000, 1e5, "end of the sweep"),
    (1000, 1e5, "-3 dB point"),
    (10.3, 1500, "-3 dB point"),
])
def test_sweep_short_of_the_band_prints_nothing(command, start, stop, reason):
    assert reason in command("ac", files={"ac.dat": sweep(start, stop)}).reason()


def test_missing_column_prints_nothing(command):
    columns = sweep(10.3, 1e5)
    del columns["lp_mag"]
    assert "lp_mag" in command("ac", files={"ac.dat": columns}).reason()
