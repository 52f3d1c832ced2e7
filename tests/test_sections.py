# ============================================================================
# test_sections.py          each section's f0, Q and shortfall in band4
# ============================================================================

import numpy as np
import pytest

from measure import sections

F0 = 800.0


def columns(first, second, ratio, shortfall=(1.0, 1.0)):
    # first section from IN, second from LP1, the second's f0 at F0
    frequency = 10 * 10 ** (np.arange(401) / 100)
    s_first = 1j * frequency / (F0 * ratio)
    s_second = 1j * frequency / F0
    lp_first = shortfall[0] / (s_first ** 2 + s_first / first + 1)
    band_first = s_first / (s_first ** 2 + s_first / first + 1)
    band_second = shortfall[1] * s_second / (s_second ** 2 + s_second / second + 1)
    return {"frequency": frequency, "first_band": np.abs(band_first), "first_lp": np.abs(lp_first),
            "second_band": np.abs(band_second)}


def test_ideal_sections():
    data = columns(2.3, 2.0, 1.03)
    figures = sections.measure(data["frequency"], data["first_band"], data["first_lp"], data["second_band"])
    assert figures["q1"] == pytest.approx(2.3, rel=0.005)
    assert figures["q2"] == pytest.approx(2.0, rel=0.005)
    assert figures["f02_hz"] == pytest.approx(F0, rel=0.002)
    assert figures["ratio"] == pytest.approx(1.03, rel=0.002)
    assert figures["k"] == pytest.approx(1.0, abs=0.005)


def test_shortfall():
    data = columns(2.0, 2.0, 1.0, shortfall=(0.95, 0.9))
    figures = sections.measure(data["frequency"], data["first_band"], data["first_lp"], data["second_band"])
    assert figures["k1"] == pytest.approx(0.95, abs=0.005)
    assert figures["k2"] == pytest.approx(0.9, abs=0.005)
    assert figures["k"] == pytest.approx(0.855, abs=0.007)


def test_command_prints_every_figure(command):
    figures = command("sections", {"ac.dat": columns(2.2, 2.0, 1.01)}).figures()
    assert set(figures) == {"f01_hz", "f02_hz", "ratio", "q1", "q2", "k1", "k2", "k"}
    assert figures["q1"] == pytest.approx(2.2, rel=0.005)


def test_missing_column_prints_nothing(command):
    files = columns(2.0, 2.0, 1.0)
    del files["first_lp"]
    assert "first_lp missing" in command("sections", {"ac.dat": files}).reason()
