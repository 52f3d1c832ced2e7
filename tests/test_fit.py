# ============================================================================
# test_fit.py               OTA model fits and the model bench's figures
# ============================================================================

import os

import numpy as np
import pytest

from conftest import CASES, write
from measure import data, fit, model

IMAX = 5e-9
WIDTH = 0.06
OFFSET = 1.5e-3


def transfer(imax=IMAX, width=WIDTH, offset=OFFSET):
    voltage = np.arange(-0.25, 0.2501, 0.005)
    return voltage, imax * np.tanh((voltage - offset) / width)


# ----------------------------------------------------------------------------
# tanh transfer
# ----------------------------------------------------------------------------

def test_tanh_known():
    result = fit.tanh_transfer(*transfer())
    assert result["imax"] == pytest.approx(IMAX, rel=1e-6)
    assert result["vl"] == pytest.approx(WIDTH, rel=1e-6)
    assert result["vos"] == pytest.approx(OFFSET, abs=1e-8)
    assert result["fit_error"] < 1e-6


def test_tanh_double_width():
    result = fit.tanh_transfer(*transfer(width=2 * WIDTH))
    assert result["vl"] == pytest.approx(2 * WIDTH, rel=1e-4)
    assert result["imax"] == pytest.approx(IMAX, rel=1e-4)


def test_tanh_negative_offset():
    result = fit.tanh_transfer(*transfer(offset=-OFFSET))
    assert result["vos"] == pytest.approx(-OFFSET, abs=1e-8)


def test_tanh_inverted_fails():
    voltage, current = transfer()
    with pytest.raises(data.MeasureError, match="does not cross zero"):
        fit.tanh_transfer(voltage, -current)


def test_tanh_unsorted_fails():
    voltage, current = transfer()
    with pytest.raises(data.MeasureError, match="rising"):
        fit.tanh_transfer(voltage[::-1], current[::-1])


def test_tanh_short_fails():
    voltage, current = transfer()
    with pytest.raises(data.MeasureError):
        fit.tanh_transfer(voltage[:5], current[:5])


# ----------------------------------------------------------------------------
# pole and interpolation
# ----------------------------------------------------------------------------

def test_pole_known_lag():
    # one pole at 30 kHz seen at 8 kHz
    lag = np.degrees(np.arctan(8e3 / 30e3))
    assert fit.pole(8e3, lag) == pytest.approx(30e3, rel=1e-9)


def test_pole_from_sweep():
    frequency = np.logspace(0, 5, 101)
    phase = -np.degrees(np.arctan(frequency / 25e3))
    lag = -fit.at_frequency(frequency, phase, 2000.0)
    assert fit.pole(2000.0, lag) == pytest.approx(25e3, rel=2e-3)


@pytest.mark.parametrize("lag", [0.0, -3.0, 95.0])
def test_pole_bad_lag_fails(lag):
    with pytest.raises(data.MeasureError, match="gm lag"):
        fit.pole(8e3, lag)


def test_frequency_outside_sweep_fails():
    with pytest.raises(data.MeasureError, match="outside"):
        fit.at_frequency(np.array([1.0, 10.0, 100.0]), np.zeros(3), 500.0)


# ----------------------------------------------------------------------------
# terminal capacitances
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(0, 5, 51)


def test_capacitance_known():
    result = fit.capacitance(FREQUENCY, 2 * np.pi * FREQUENCY * 85e-15, 500 / 3, 1500)
    assert result["c"] == pytest.approx(85e-15, rel=1e-9)
    assert result["spread"] < 1e-9


def test_capacitance_series_resistor_fails():
    # 85 fF behind 2 GOhm, corner near 940 Hz
    omega = 2 * np.pi * FREQUENCY
    susceptance = omega * 85e-15 / (1 + (omega * 85e-15 * 2e9) ** 2)
    with pytest.raises(data.MeasureError, match="departs"):
        fit.capacitance(FREQUENCY, susceptance, 500 / 3, 1500)


def test_capacitance_negative_fails():
    with pytest.raises(data.MeasureError, match="not positive"):
        fit.capacitance(FREQUENCY, -2 * np.pi * FREQUENCY * 85e-15, 500 / 3, 1500)


def test_capacitance_few_points_fails():
    with pytest.raises(data.MeasureError, match="fewer than 4"):
        fit.capacitance(FREQUENCY, 2 * np.pi * FREQUENCY * 85e-15, 500, 600)


def admittance_folder(folder, inp="admittance_inp.dat"):
    for name, case in (("inp.dat", inp), ("inn.dat", "admittance_inn.dat"), ("go.dat", "admittance_go.dat")):
        (folder / name).write_text((CASES / case).read_text())
    return str(folder)


@pytest.mark.parametrize("suffix, ground, between, out", [("", 7.5e-15, 76e-15, 6e-15),
                                                          ("q", 11e-15, 114e-15, 9e-15)])
def test_capacitances_known(tmp_path, suffix, ground, between, out):
    result = model.capacitances(admittance_folder(tmp_path), suffix, 500.0)
    assert result["cin"] == pytest.approx(ground, rel=1e-6)
    assert result["cdiff"] == pytest.approx(between, rel=1e-6)
    assert result["cout"] == pytest.approx(out, rel=1e-6)
    assert result["c_inp"] == pytest.approx(ground + between, rel=1e-6)


def test_capacitances_garbled_fails(tmp_path):
    with pytest.raises(data.MeasureError, match="line 16 does not parse"):
        model.capacitances(admittance_folder(tmp_path, "admittance_garbled.dat"), "", 500.0)


def test_capacitances_cross_too_large_fails(tmp_path):
    folder = admittance_folder(tmp_path)
    frequency, own, own_q, cross, cross_q = data.read(os.path.join(folder, "inp.dat"),
                                                      ["frequency", "b", "bq", "bx", "bxq"])
    write(tmp_path / "inp.dat", {"frequency": frequency, "b": own, "bq": own_q, "bx": -1.2 * own, "bxq": cross_q})
    with pytest.raises(data.MeasureError, match="exceeds"):
        model.capacitances(folder, "", 500.0)


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def test_noise_known():
    frequency = np.logspace(0, 5, 51)
    density = 400e-9 * np.sqrt(1 + 150 / frequency)
    result = fit.noise_density(frequency, density, 1, 8e3)
    assert result["white"] == pytest.approx(400e-9, rel=1e-6)
    assert result["knee"] == pytest.approx(150, rel=1e-6)


def test_noise_white_only():
    frequency = np.logspace(0, 5, 51)
    result = fit.noise_density(frequency, np.full(51, 2e-6), 1, 500)
    assert result["white"] == pytest.approx(2e-6, rel=1e-6)
    assert result["knee"] == pytest.approx(0, abs=1e-6)


def test_noise_few_points_fails():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(data.MeasureError, match="fewer than 4"):
        fit.noise_density(frequency, np.full(51, 1e-6), 2, 3)


def test_noise_zero_density_fails():
    frequency = np.logspace(0, 5, 51)
    density = np.full(51, 1e-6)
    density[3] = 0
    with pytest.raises(data.MeasureError, match="positive"):
        fit.noise_density(frequency, density, 1, 1e4)


# ----------------------------------------------------------------------------
# THD crossing
# ----------------------------------------------------------------------------

def third_order(amplitude, at_limit=0.15):
    # HD3 grows 40 dB a decade and reaches -40 dBc at the limit
    return -40 + 40 * np.log10(amplitude / at_limit)


def test_crossing_known():
    amplitude = 0.01 * 10 ** (np.arange(18) / 10)
    assert fit.level_crossing(amplitude, third_order(amplitude), -40) == pytest.approx(0.15, rel=1e-9)


def test_crossing_first_rise():
    amplitude = np.array([0.01, 0.02, 0.04, 0.08, 0.16])
    levels = np.array([-60, -35, -50, -30, -20])
    assert fit.level_crossing(amplitude, levels, -40) < 0.02


def test_crossing_never_reached_fails():
    amplitude = np.array([0.01, 0.02, 0.04])
    with pytest.raises(data.MeasureError, match="never reaches"):
        fit.level_crossing(amplitude, np.array([-90, -80, -70]), -40)


def test_crossing_starts_above_fails():
    amplitude = np.array([0.01, 0.02, 0.04])
    with pytest.raises(data.MeasureError, match="not below"):
        fit.level_crossing(amplitude, np.array([-30, -20, -10]), -40)


# ----------------------------------------------------------------------------
# worst of two settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [([2.0, -3.0], -3.0), ([-3.0, 2.0], -3.0),
                                           ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_largest_both_orders(values, worst):
    assert fit.largest(values) == worst


def test_largest_empty_fails():
    with pytest.raises(data.MeasureError):
        fit.largest([])


def test_largest_nan_fails():
    with pytest.raises(data.MeasureError):
        fit.largest([1.0, float("nan")])


@pytest.mark.parametrize("order", [("500", "8k"), ("8k", "500")])
def test_errors_pick_signed_worst(order):
    model_figures = {"500": {"f0_hz": 515.0, "q": 2.1}, "8k": {"f0_hz": 7600.0, "q": 2.0}}
    transistor = {"500": {"f0_hz": 500.0, "q": 2.0}, "8k": {"f0_hz": 8000.0, "q": 2.0}}
    figures = model.errors({tag: model_figures[tag] for tag in order}, transistor)
    assert figures["f0_error_pct"] == pytest.approx(-5.0)
    assert figures["q_error_pct"] == pytest.approx(5.0)
    assert figures["f0_error_500_pct"] == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# bench inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("10m", 0.01), ("12.6m", 0.0126), ("0.5", 0.5), ("200u", 2e-4)])
def test_amplitude_names(text, value):
    assert model.amplitude_value(text) == pytest.approx(value)


def test_thd_sweep_missing_file_fails(tmp_path):
    deck = tmp_path / "thd.sp"
    deck.write_text("foreach amplitude 10m 20m\n")
    with pytest.raises(data.MeasureError, match="not found|No such"):
        model.thd_sweep(str(tmp_path), "thd.sp", str(tmp_path))


def test_thd_sweep_without_list_fails(tmp_path):
    (tmp_path / "thd.sp").write_text("* no sweep\n")
    with pytest.raises(data.MeasureError, match="amplitude list"):
        model.thd_sweep(str(tmp_path), "thd.sp", str(tmp_path))


def test_characterise_garbled_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text("v-sweep iout ioutq\n1 2\n")
    with pytest.raises(data.MeasureError):
        model.characterise(str(tmp_path), 500.0)


def test_bench_without_signoff_fails(command):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = command("model", environment=environment)
    assert "SIGNOFF_DIR is not set" in result.reason()
