# ============================================================================
# test_band.py              band filter centre, peak, band and skirts
# ============================================================================

import shutil

import numpy as np
import pytest

from conftest import CASES
from measure import band, data, trim

F0 = 1234.0


def sweep(start, stop, first=2.0, second=2.0, ratio=1.0, points=100):
    # LP of the first section into BP - LP of the second, tau*s/D(s)^2 when equal
    frequency = start * 10 ** (np.arange(int(np.log10(stop / start) * points) + 1) / points)
    s_first = 1j * frequency / (F0 * ratio)
    s_second = 1j * frequency / F0
    response = (1 / (s_first ** 2 + s_first / first + 1)) * (s_second / (s_second ** 2 + s_second / second + 1))
    return {"frequency": frequency, "band_mag": np.abs(response), "lp_mag": np.abs(response) / 2}


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------

def test_equal_sections_at_q_2():
    # peak of Q^2 = 4.06 at 0.97 f0, band 0.32 f0 from 0.81 to 1.13 f0
    columns = sweep(10.3, 1e5)
    figures = band.measure(columns["frequency"], columns["band_mag"])
    assert figures["centre_hz"] == pytest.approx(0.9688 * F0, rel=0.002)
    assert figures["peak_gain"] == pytest.approx(4.063, rel=0.002)
    assert figures["band_hz"] == pytest.approx(0.3178 * F0, rel=0.005)
    assert figures["band_low_hz"] == pytest.approx(0.8104 * F0, rel=0.002)
    assert figures["band_high_hz"] == pytest.approx(1.1282 * F0, rel=0.002)
    assert figures["band_share"] == pytest.approx(0.3178 / 0.9688, rel=0.005)


def test_skirts_at_a_quarter_and_four_times_the_centre():
    columns = sweep(10.3, 1e5, first=2.3, second=1.9, ratio=1.05)
    figures = band.measure(columns["frequency"], columns["band_mag"])
    frequency = np.array([figures["centre_hz"] / 4, figures["centre_hz"] * 4])
    s_first = 1j * frequency / (F0 * 1.05)
    s_second = 1j * frequency / F0
    skirt = np.abs((1 / (s_first ** 2 + s_first / 2.3 + 1)) * (s_second / (s_second ** 2 + s_second / 1.9 + 1)))
    expected = 20 * np.log10(figures["peak_gain"] / skirt)
    assert figures["atten_low_db"] == pytest.approx(expected[0], abs=0.02)
    assert figures["atten_high_db"] == pytest.approx(expected[1], abs=0.02)


def test_sharper_sections_give_a_higher_peak_and_a_narrower_band():
    columns = sweep(10.3, 1e5, first=2.5, second=2.5)
    figures = band.measure(columns["frequency"], columns["band_mag"])
    reference = band.measure(*[sweep(10.3, 1e5)[name] for name in ("frequency", "band_mag")])
    assert figures["peak_gain"] > reference["peak_gain"] * 1.4
    assert figures["band_share"] < reference["band_share"]
    assert figures["atten_high_db"] > reference["atten_high_db"]


def test_command(command):
    figures = command("band", files={"ac.dat": sweep(10.3, 1e5)}).figures()
    assert figures.keys() == {"centre_hz", "peak_gain", "band_hz", "band_low_hz", "band_high_hz",
                              "band_share", "atten_low_db", "atten_high_db"}
    assert figures["peak_gain"] == pytest.approx(4.063, rel=0.002)


# ----------------------------------------------------------------------------
# Sweeps that cannot give every figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, reason", [
    (10.3, 1000, "end of the sweep"),
    (2000, 1e5, "end of the sweep"),
    (1050, 1e5, "-3 dB point"),
    (10.3, 1300, "-3 dB point"),
    (400, 1e5, "low skirt point"),
    (10.3, 4000, "high skirt point"),
])
def test_sweep_short_of_the_band_prints_nothing(command, start, stop, reason):
    assert reason in command("band", files={"ac.dat": sweep(start, stop)}).reason()


def test_second_lobe_prints_nothing(command):
    # a lobe at 5 f0 under the peak but above its -3 dB level
    columns = sweep(10.3, 1e5)
    lobe = np.exp(-(np.log10(columns["frequency"] / (5 * F0)) / 0.05) ** 2)
    columns["band_mag"] = columns["band_mag"] + 3.5 * lobe
    assert "again outside its band" in command("band", files={"ac.dat": columns}).reason()


def test_missing_column_prints_nothing(command):
    columns = sweep(10.3, 1e5)
    del columns["band_mag"]
    assert "band_mag" in command("band", files={"ac.dat": columns}).reason()


# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------

def run_case(command, tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "ac.dat")
    return command("band")


def test_band4_run(command, tmp_path):
    figures = run_case(command, tmp_path, "band_good.dat").figures()
    assert 350 < figures["centre_hz"] < 650
    assert 4.0 < figures["peak_gain"] < 5.5
    assert 0.25 < figures["band_share"] < 0.35
    assert 20 < figures["atten_low_db"] < 30
    assert 45 < figures["atten_high_db"] < 55


def test_tap_fault_run_has_a_shallow_high_skirt(command, tmp_path):
    good = run_case(command, tmp_path, "band_good.dat").figures()
    tapped = run_case(command, tmp_path, "band_tap.dat").figures()
    assert tapped["atten_high_db"] < good["atten_high_db"] - 6


@pytest.mark.parametrize("name, reason", [
    ("band_garbled.dat", "does not parse"),
    ("band_no_band.dat", "band_mag missing"),
    ("band_short.dat", "high skirt point"),
    ("band_truncated.dat", "fields"),
])
def test_broken_run_prints_nothing(command, tmp_path, name, reason):
    assert reason in run_case(command, tmp_path, name).reason()


def test_cases_keep_the_wrdata_layout():
    frequency, band_mag, lp_mag = data.read(str(CASES / "band_good.dat"), ["frequency", "band_mag", "lp_mag"])
    assert frequency[0] == pytest.approx(20.0)
    assert np.all(band_mag > 0) and np.all(lp_mag > 0)


# ----------------------------------------------------------------------------
# Trim on the band centre
# ----------------------------------------------------------------------------

def test_trim_reads_the_band_centre(tmp_path):
    shutil.copy(CASES / "band_good.dat", tmp_path / "ac.dat")
    figures = trim.FILTERS["band4"][1](str(tmp_path))
    assert figures["centre_hz"] == pytest.approx(500.7, rel=0.002)


def test_trim_refuses_a_section_run_for_the_band(tmp_path):
    shutil.copy(CASES / "trim_ac_good.dat", tmp_path / "ac.dat")
    with pytest.raises(data.MeasureError, match="band_mag missing"):
        trim.FILTERS["band4"][1](str(tmp_path))


def test_trim_filters_name_their_decks():
    for deck, _, aimed, _, _ in trim.FILTERS.values():
        assert (CASES.parent.parent / deck).is_file()
        assert aimed in ("f0_hz", "centre_hz")
