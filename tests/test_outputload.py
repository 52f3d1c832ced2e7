# ============================================================================
# test_outputload.py        output-load record and its allowed load
# ============================================================================

import sys

import pytest

from conftest import ROOT
from measure import data

sys.path.insert(0, str(ROOT / "sweeps"))

import outputload  # noqa: E402

LOADS = ["0.0", "0.5p", "1p", "2p"]


def run_folder(root, corner, output, load, setting, f0, q, text=None):
    folder = root / "spec" / {"500": "ac500", "8k": "ac8k"}[setting] / f"{corner}_{output}_extra_{load}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text if text is not None else f"f0_hz = {f0}\nq = {q}\n")


def make_record(root, q_by_corner, output="lp"):
    for corner, qs in q_by_corner.items():
        for load, q in zip(LOADS, qs):
            for setting in ("500", "8k"):
                run_folder(root, corner, output, load, setting, 500.0, q)
    return root


# ----------------------------------------------------------------------------
# loads
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [("0.0", 0.0), ("0.5p", 0.5), ("1p", 1.0),
                                            ("2e-12", 2.0), ("500f", 0.5)])
def test_picofarads(text, expected):
    assert outputload.picofarads(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["1q", "p", "-1p"])
def test_picofarads_garbled(text):
    with pytest.raises(data.MeasureError):
        outputload.picofarads(text)


# ----------------------------------------------------------------------------
# allowed load
# ----------------------------------------------------------------------------

def test_rising_q_on_lp(tmp_path):
    results = outputload.collect([make_record(tmp_path, {"tt": [2.0, 2.2, 2.4, 2.6]})])
    text, summary = outputload.record(results, ["test"])
    assert "allowed_pf = 1\n" in text
    assert "allowed extra load 1 pF" in summary[-1]


def test_falling_q_on_bp(tmp_path):
    results = outputload.collect([make_record(tmp_path, {"tt": [2.0, 1.8, 1.6, 1.4]}, "bp")])
    assert "allowed_pf = 1\n" in outputload.record(results, ["test"])[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_decides(tmp_path, order):
    corners = [("slow_cold", [2.0, 2.1, 2.3, 2.45]), ("fast_hot", [2.1, 2.3, 2.6, 2.9])][::order]
    results = outputload.collect([make_record(tmp_path, dict(corners))])
    assert "allowed_pf = 0.5\n" in outputload.record(results, ["test"])[0]


def test_inside_at_every_load(tmp_path):
    results = outputload.collect([make_record(tmp_path, {"tt": [2.0, 2.1, 2.2, 2.3]})])
    assert "allowed_pf = 2\n" in outputload.record(results, ["test"])[0]


def test_outside_without_load(tmp_path):
    results = outputload.collect([make_record(tmp_path, {"tt": [2.6, 2.7, 2.8, 2.9]})])
    assert 'allowed_pf = "none"' in outputload.record(results, ["test"])[0]


def test_a_dip_after_a_miss_is_not_allowed(tmp_path):
    results = outputload.collect([make_record(tmp_path, {"tt": [2.0, 2.6, 2.4, 2.4]})])
    assert "allowed_pf = 0\n" in outputload.record(results, ["test"])[0]


# ----------------------------------------------------------------------------
# broken records
# ----------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    make_record(tmp_path, {"tt": [2.0, 2.1, 2.2, 2.3]})
    (tmp_path / "spec" / "ac8k" / "tt_lp_extra_1p" / "post.log").unlink()
    with pytest.raises(data.MeasureError, match="no post.log"):
        outputload.collect([tmp_path])


def test_missing_point_fails(tmp_path):
    make_record(tmp_path, {"tt": [2.0, 2.1, 2.2, 2.3]})
    run_folder(tmp_path, "fast_hot", "lp", "0.0", "500", 500.0, 2.0)
    with pytest.raises(data.MeasureError, match="no run for"):
        outputload.record(outputload.collect([tmp_path]), "test")


def test_garbled_log_fails(tmp_path):
    run_folder(tmp_path, "tt", "lp", "0.0", "500", 0, 0, text="f0_hz = 501.2\nq = nan?\n")
    with pytest.raises(data.MeasureError, match="unreadable"):
        outputload.collect([tmp_path])


def test_log_without_q_fails(tmp_path):
    run_folder(tmp_path, "tt", "lp", "0.0", "500", 0, 0, text="f0_hz = 501.2\n")
    with pytest.raises(data.MeasureError, match="printed no"):
        outputload.collect([tmp_path])


def test_empty_record_fails(tmp_path):
    with pytest.raises(data.MeasureError, match="no output-load runs"):
        outputload.collect([tmp_path])
