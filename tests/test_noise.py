# ============================================================================
# test_noise.py             integrated output noise
# ============================================================================

import numpy as np
import pytest

from measure import noise

WHITE = 300e-9
FLICKER = 20e-6


def density(start, stop, points=10):
    frequency = start * 10 ** (np.arange(int(round(np.log10(stop / start) * points)) + 1) / points)
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(WHITE ** 2 + FLICKER ** 2 / frequency)}


def exact(low, high):
    return np.sqrt(WHITE ** 2 * (high - low) + FLICKER ** 2 * np.log(high / low)) * 1e6


def test_white_and_flicker():
    columns = density(0.5, 1e5)
    figures = noise.measure(columns["frequency"], columns["onoise_spectrum"], 1, 80e3, 1e3)
    assert figures["noise_uvrms"] == pytest.approx(exact(1, 80e3), rel=0.005)
    assert figures["noise_below_uvrms"] == pytest.approx(exact(1, 1e3), rel=0.005)
    assert figures["noise_above_uvrms"] == pytest.approx(exact(1e3, 80e3), rel=0.005)
    parts = figures["noise_below_uvrms"] ** 2 + figures["noise_above_uvrms"] ** 2
    assert parts == pytest.approx(figures["noise_uvrms"] ** 2, rel=1e-9)


def test_flicker_dominates_below_the_split():
    columns = density(0.5, 1e5)
    figures = noise.measure(columns["frequency"], columns["onoise_spectrum"], 1, 80e3, 10)
    assert figures["noise_below_uvrms"] == pytest.approx(exact(1, 10), rel=0.005)
    assert figures["noise_above_uvrms"] == pytest.approx(exact(10, 80e3), rel=0.005)


def test_command(command):
    figures = command("noise --low 1 --high 80000 --split 1000", files={"noise.dat": density(0.5, 1e5)}).figures()
    assert figures.keys() == {"noise_uvrms", "noise_below_uvrms", "noise_above_uvrms"}
    assert figures["noise_uvrms"] == pytest.approx(exact(1, 80e3), rel=0.005)


@pytest.mark.parametrize("start, stop, band", [
    (2, 1e5, "--low 1 --high 80000"),
    (1, 79432.8, "--low 1 --high 80000"),
    (0.5, 1e5, "--low 0.4 --high 80000"),
    (0.5, 1e5, "--low 1 --high 2e5"),
])
def test_sweep_short_of_the_band_prints_nothing(command, start, stop, band):
    reason = command(f"noise {band} --split 1000", files={"noise.dat": density(start, stop)}).reason()
    assert "does not reach" in reason


@pytest.mark.parametrize("arguments", ["--low 1 --high 80000 --split 90000", "--low 0 --high 80000 --split 1000"])
def test_bad_band_prints_nothing(command, arguments):
    assert command(f"noise {arguments}", files={"noise.dat": density(0.5, 1e5)}).reason()


def test_zero_density_prints_nothing(command):
    columns = density(0.5, 1e5)
    columns["onoise_spectrum"][5] = 0
    assert "positive" in command("noise --low 1 --high 80000 --split 1000", files={"noise.dat": columns}).reason()
