# ============================================================================
# test_thdsweep.py          transistor THD curve and where it ends
# ============================================================================

import numpy as np
import pytest

from conftest import ROOT, write
from measure import data, model
from sweeps import thdsweep

LIMIT = 0.15


def amplitudes():
    with open(ROOT / thdsweep.DECK) as handle:
        (fields,) = [line.split()[2:] for line in handle if line.strip().startswith("foreach amplitude")]
    return fields


def tone(folder, shifted_from=None):
    # third harmonic growing 40 dB a decade, -40 dBc at LIMIT
    time = np.arange(0, 30e-3 + 1e-9, 5e-6)
    for text in amplitudes():
        amplitude = model.amplitude_value(text)
        third = amplitude * 10 ** (-2 + 2 * np.log10(amplitude / LIMIT))
        phase = 2 * np.pi * 400 * time
        lp = 0.5 + amplitude * np.sin(phase) + third * np.sin(3 * phase)
        if shifted_from is not None and amplitude >= shifted_from:
            lp = lp + 0.05
        write(folder / f"thd_{text}.dat", {"time": time, "in": 0.5 + amplitude * np.sin(phase), "lp": lp})


def test_whole_curve(tmp_path):
    tone(tmp_path)
    figures, _, levels = thdsweep.sweep(str(tmp_path), str(ROOT))
    assert "stuck_from_mv" not in figures
    assert len(levels) == len(amplitudes())
    assert figures["thd_100p0mv_dbc"] == pytest.approx(-40 + 40 * np.log10(0.1 / LIMIT), abs=0.05)


def test_curve_ends_where_lp_shifts(tmp_path):
    tone(tmp_path, shifted_from=0.398)
    figures, amplitude, _ = thdsweep.sweep(str(tmp_path), str(ROOT))
    assert figures["stuck_from_mv"] == pytest.approx(398)
    assert figures["shift_398p0mv_mv"] == pytest.approx(50, abs=0.1)
    assert amplitude[-1] == pytest.approx(0.316)
    assert "thd_398p0mv_dbc" not in figures


def test_missing_amplitude_fails(tmp_path):
    tone(tmp_path)
    (tmp_path / "thd_100m.dat").unlink()
    with pytest.raises(data.MeasureError, match="not found"):
        thdsweep.sweep(str(tmp_path), str(ROOT))
