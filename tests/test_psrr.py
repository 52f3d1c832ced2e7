# ============================================================================
# test_psrr.py              supply to output gain at fixed points
# ============================================================================

import numpy as np
import pytest

CENTRES = {"8k": 8000.0, "500": 500.0}
Q = 2.0


def response(f0):
    frequency = f0 / 30 * 10 ** (np.arange(int(np.log10(900) * 100) + 1) / 100)
    s = 1j * frequency / f0
    denominator = s ** 2 + s / Q + 1
    return {"frequency": frequency, "bp_mag": np.abs(s / denominator), "lp_mag": np.abs(1 / denominator)}


def supply(stop=1e6):
    # LP flat at one half, BP - LP rising 20 dB a decade to 0 dB at 1 MHz
    frequency = 10 * 10 ** (np.arange(int(np.log10(stop / 10) * 50) + 1) / 50)
    return {"frequency": frequency, "lp_mag": np.full(frequency.size, 0.5), "bp_mag": frequency / 1e6}


def files(stop=1e6):
    result = {}
    for tag, f0 in CENTRES.items():
        result[f"ac_{tag}.dat"] = response(f0)
        result[f"psrr_{tag}.dat"] = supply(stop)
    return result


def test_known_gains(command):
    figures = command("psrr", files=files()).figures()
    for tag, f0 in CENTRES.items():
        assert figures[f"f0_{tag}_hz"] == pytest.approx(f0, rel=1e-3)
        for label in ("100hz", "1khz", "100khz", "f0", "peak"):
            assert figures[f"lp_{tag}_{label}_db"] == pytest.approx(-6.0206, abs=1e-3)
        assert figures[f"bp_{tag}_100hz_db"] == pytest.approx(-80, abs=1e-3)
        assert figures[f"bp_{tag}_1khz_db"] == pytest.approx(-60, abs=1e-3)
        assert figures[f"bp_{tag}_100khz_db"] == pytest.approx(-20, abs=1e-3)
        assert figures[f"bp_{tag}_f0_db"] == pytest.approx(20 * np.log10(f0 / 1e6), abs=0.01)
        assert figures[f"bp_{tag}_peak_hz"] == pytest.approx(1e6, rel=1e-6)


def test_short_sweep_fails(command):
    assert "does not cover" in command("psrr", files=files(stop=2e5)).reason()


def test_zero_gain_fails(command):
    columns = files()
    columns["psrr_500.dat"]["bp_mag"][40] = 0.0
    assert "must be positive" in command("psrr", files=columns).reason()


def test_missing_setting_fails(command):
    columns = files()
    del columns["psrr_500.dat"]
    assert "not found" in command("psrr", files=columns).reason()


def test_file_option_refused(command):
    assert "--file" in command("psrr --file x.dat", files=files()).reason()
