# ============================================================================
# test_qtrack.py            Q tracking record, ratio search and crossings
# ============================================================================

import numpy as np
import pytest

from conftest import ROOT, write
from measure import data
from sweeps import qtrack


def points(ratios, lag=0.1):
    # 1/Q = 2 - r - lag, so Q = 2 at r = 1.5 - lag
    return [{"ratio": ratio, "q_inverse": 2 - ratio - lag} for ratio in ratios]


# ----------------------------------------------------------------------------
# ratio for a target Q
# ----------------------------------------------------------------------------

def test_ratio_bracketed():
    assert qtrack.ratio_for(points([1.0, 1.3, 1.5]), 2.0)[0] == pytest.approx(1.4, rel=1e-12)


@pytest.mark.parametrize("ratios", [[1.0, 1.1, 1.2], [1.6, 1.7, 1.8]])
def test_ratio_outside_the_points(ratios):
    assert qtrack.ratio_for(points(ratios), 2.0)[0] == pytest.approx(1.4, rel=1e-12)


def test_ratio_unordered_points():
    assert qtrack.ratio_for(points([1.5, 1.0, 1.3]), 2.0)[0] == pytest.approx(1.4, rel=1e-12)


def test_ratio_rising_inverse_fails():
    with pytest.raises(data.MeasureError, match="does not fall"):
        qtrack.ratio_for([{"ratio": 1.0, "q_inverse": 0.5}, {"ratio": 1.2, "q_inverse": 0.6}], 2.0)


# ----------------------------------------------------------------------------
# limit crossing
# ----------------------------------------------------------------------------

def test_crossing_known():
    f0 = 500.0 * 2 ** (np.arange(9) / 2)
    q_inverse = 0.5 - 0.05 * np.log2(f0 / 500)
    expected = 500 * 2 ** ((0.5 - 1 / 2.62) / 0.05)
    assert qtrack.crossing(f0, q_inverse, 2.62) == pytest.approx(expected, rel=1e-9)


def test_crossing_not_reached():
    f0 = 500.0 * 2 ** (np.arange(9) / 2)
    assert qtrack.crossing(f0, np.full(9, 0.5), 2.62) is None


# ----------------------------------------------------------------------------
# response and settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_response_sign_from_phase(tmp_path, sign):
    frequency = 30 * 10 ** (np.arange(801) / 200)
    s = 1j * frequency / 2000
    bandpass = s / (s ** 2 + s / 2 + 1)
    write(tmp_path / "ac.dat", {"frequency": frequency, "bp_mag": np.abs(bandpass),
                                "bp_phase": sign * np.degrees(np.angle(bandpass))})
    figures = qtrack.response(str(tmp_path))
    assert figures["f0_hz"] == pytest.approx(2000, rel=1e-3)
    assert figures["q"] == pytest.approx(sign * 2, rel=1e-2)


def test_settings_read():
    currents = qtrack.pin_currents(str(ROOT))
    for tag in qtrack.SETTINGS:
        assert 1e-9 < currents[f"if_{tag}"] < 1e-7
        assert 1.0 < currents[f"iq_{tag}"] / currents[f"if_{tag}"] < 1.5


def test_source_current_at_settings():
    currents = qtrack.pin_currents(str(ROOT))
    for tag, nominal in qtrack.SETTINGS.items():
        assert qtrack.source_current(currents, nominal) == pytest.approx(currents[f"if_{tag}"], rel=1e-12)
