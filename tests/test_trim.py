# ============================================================================
# test_trim.py              f0 trim search and the trim bench
# ============================================================================

import os
import re
import shutil
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT, write
from measure import data, trim

HEADER = """* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1 reltol=1e-4 method=gear
.temp 0
.param vdd=1.08
"""


def case(name):
    codes, f0 = data.read(str(CASES / name), ["code", "f0_hz"])
    return [float(value) for value in f0]


class Counted:
    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


def nearest(table, target):
    return int(np.argmin([abs(value - target) for value in table]))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, code", [("trim_rising.dat", 2), ("trim_falling.dat", 3)])
def test_known_code(name, code):
    table = case(name)
    f0 = Counted(table)
    chosen, known = trim.search(f0, 500.0)
    assert chosen == code
    assert known[code] == table[code]
    assert len(f0.codes) == len(set(f0.codes)) <= 6


@pytest.mark.parametrize("name", ["trim_rising.dat", "trim_falling.dat"])
def test_every_target_in_range(name):
    # up to nearly half a step beyond either end
    table = case(name)
    low, high = sorted((table[0], table[-1]))
    step = np.min(np.abs(np.diff(table)))
    for target in np.linspace(low - 0.45 * step, high + 0.45 * step, 400):
        f0 = Counted(table)
        chosen, _ = trim.search(f0, target)
        assert chosen == nearest(table, target)
        assert len(set(f0.codes)) <= 6
        assert {chosen - 1, chosen + 1} & set(range(16)) <= set(f0.codes)


def test_flat_step_raises():
    with pytest.raises(data.MeasureError, match="not monotonic between codes 4 and 5"):
        trim.search(Counted(case("trim_flat.dat")), 500.0)


def test_reversed_step_raises():
    table = case("trim_rising.dat")
    table[3], table[4] = table[4], table[3]
    with pytest.raises(data.MeasureError, match="not monotonic"):
        trim.search(Counted(table), 520.0)


@pytest.mark.parametrize("name, target", [("trim_high.dat", 500.0), ("trim_rising.dat", 300.0),
                                          ("trim_rising.dat", 700.0), ("trim_falling.dat", 560.0)])
def test_target_out_of_range_raises(name, target):
    with pytest.raises(data.MeasureError, match="out of the trim range"):
        trim.search(Counted(case(name)), target)


def test_no_peak_raises():
    def f0(code):
        raise data.MeasureError("bandpass peak at the end of the sweep (20 Hz)")
    with pytest.raises(data.MeasureError, match="peak"):
        trim.search(f0, 500.0)


# ----------------------------------------------------------------------------
# Both settings
# ----------------------------------------------------------------------------

# the kept code, the pair that brackets 500 Hz, and whether the nearer code wins
RULE_CASES = [("trim_rising.dat", "trim_rising_8k_low.dat", 2, (1, 2), True),
              ("trim_rising.dat", "trim_rising_8k_high.dat", 1, (1, 2), False),
              ("trim_falling.dat", "trim_falling_8k_high.dat", 3, (2, 3), True),
              ("trim_falling.dat", "trim_falling_8k_low.dat", 2, (2, 3), False)]


def larger_error(tables, targets, code):
    return max(abs(table[code] / target - 1) for table, target in zip(tables, targets))


@pytest.mark.parametrize("name, held_name, code, pair, nearer", RULE_CASES)
def test_rule_known_code(name, held_name, code, pair, nearer):
    table, held_table = case(name), case(held_name)
    f0, held = Counted(table), Counted(held_table)
    chosen, known = trim.search(f0, 500.0, held=[(held, 8000.0)])
    assert chosen == code
    assert known[code] == table[code]
    other = sum(pair) - code
    errors = [larger_error((table, held_table), (500.0, 8000.0), value) for value in (code, other)]
    assert errors[0] < errors[1]
    assert (abs(table[code] - 500.0) < abs(table[other] - 500.0)) == nearer
    assert len(f0.codes) == len(set(f0.codes)) <= 6
    assert sorted(held.codes) == list(pair)


@pytest.mark.parametrize("name, held_name", [entry[:2] for entry in RULE_CASES])
def test_rule_over_every_target(name, held_name):
    # the 8 kHz target moves with the 500 Hz one, so the tracking holds
    table, held_table = case(name), case(held_name)
    low, high = sorted((table[0], table[-1]))
    step = np.min(np.abs(np.diff(table)))
    for target in np.linspace(low - 0.45 * step, high + 0.45 * step, 400):
        f0, held = Counted(table), Counted(held_table)
        targets = (target, 16 * target)
        chosen, _ = trim.search(f0, target, held=[(held, targets[1])])
        assert len(set(f0.codes)) <= 6 and len(held.codes) == len(set(held.codes)) <= 2
        assert chosen in held.codes
        if not low <= target <= high:
            assert held.codes == [chosen] and chosen in (0, 15)
            continue

        # the pair that brackets the target, and the bound of the rule
        pair = sorted(held.codes)
        assert pair[1] - pair[0] == 1
        assert min(table[pair[0]], table[pair[1]]) <= target <= max(table[pair[0]], table[pair[1]])
        errors = {code: larger_error((table, held_table), targets, code) for code in pair}
        assert errors[chosen] == min(errors.values())
        spacing = abs(table[pair[1]] - table[pair[0]]) / target
        tracking = max(abs(held_table[code] / targets[1] - table[code] / target) for code in pair)
        assert errors[chosen] <= (spacing + tracking) / 2 + 1e-4


def test_rule_out_of_range_raises():
    held = [(Counted(case("trim_rising_8k_low.dat")), 8000.0)]
    with pytest.raises(data.MeasureError, match="out of the trim range"):
        trim.search(Counted(case("trim_high.dat")), 500.0, held=held)


def test_rule_flat_held_step_raises():
    held_table = case("trim_rising_8k_high.dat")
    held_table[2] = held_table[1]
    with pytest.raises(data.MeasureError, match="not monotonic between codes 1 and 2"):
        trim.search(Counted(case("trim_rising.dat")), 500.0, held=[(Counted(held_table), 8000.0)])


def test_rule_reversed_held_law_raises():
    held_table = case("trim_falling_8k_low.dat")
    with pytest.raises(data.MeasureError, match="not monotonic"):
        trim.search(Counted(case("trim_rising.dat")), 500.0, held=[(Counted(held_table), 8000.0)])


# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------

def test_run_output(tmp_path):
    shutil.copy(CASES / "trim_ac_good.dat", tmp_path / "ac.dat")
    figures = trim.response(str(tmp_path))
    assert figures["f0_hz"] == pytest.approx(500.0, rel=0.005)
    assert figures["q"] == pytest.approx(2.0, rel=0.01)


def test_garbled_run_output_raises(tmp_path):
    shutil.copy(CASES / "trim_garbled.dat", tmp_path / "ac.dat")
    with pytest.raises(data.MeasureError, match="line 20 does not parse"):
        trim.search(lambda code: trim.response(str(tmp_path))["f0_hz"], 500.0)


def test_garbled_held_run_output_raises(tmp_path):
    shutil.copy(CASES / "trim_garbled.dat", tmp_path / "ac.dat")
    held = [(lambda code: trim.response(str(tmp_path))["f0_hz"], 8000.0)]
    with pytest.raises(data.MeasureError, match="line 20 does not parse"):
        trim.search(Counted(case("trim_rising.dat")), 500.0, held=held)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_moves_to_test_conditions():
    text = trim.trim_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 0" not in text and "vdd=1.08" not in text
    assert "mos_ss" in text and "cap_wcs" in text


@pytest.mark.parametrize("header, line", [(HEADER.replace(".temp 0\n", ""), ".temp"),
                                          (HEADER + ".param vdd=1.32\n", ".param")])
def test_header_without_one_line_raises(header, line):
    with pytest.raises(data.MeasureError, match=f"'{re.escape(line)} ...', not one"):
        trim.trim_header(header)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def section_f0(path, tracking=1.0):
    # f0 of a made-up part: 8 % high at 27 C, falling with temperature as U_T
    with open(os.path.join(path, "header.spice")) as handle:
        header = handle.read()
    with open(os.path.join(path, "setting.spice")) as handle:
        setting = handle.read()
    temperature = float(re.search(r"^\.temp (\S+)", header, re.MULTILINE).group(1))
    code = int(re.search(r"trim_code = (\d+)", setting).group(1))
    nominal = 500.0 if "if_500" in setting else 8000.0
    scale = 1.0 if nominal < 1000 else tracking
    return nominal * scale * 1.08 * (43 + code) / 50 * (300.15 / (temperature + 273.15)), code, nominal


def fake_simulate(garble=None, tracking=1.0, unreadable=None):
    def simulate(path, deck, root):
        assert deck == trim.DECK
        if os.path.basename(path) == unreadable:
            shutil.copy(CASES / "trim_garbled.dat", os.path.join(path, "ac.dat"))
            return
        f0, code, nominal = section_f0(path, tracking)
        frequency = 20 * 10 ** (np.arange(401) / 100)
        s = 1j * frequency / f0
        quality = 2.0 + 0.02 * (code - 7) * (nominal > 1000)
        denominator = s ** 2 + s / quality + 1
        columns = {"frequency": frequency, "bp_mag": np.abs(s / denominator), "lp_mag": np.abs(1 / denominator)}
        if garble == code:
            columns["bp_mag"][0] = -1
        write(os.path.join(path, "ac.dat"), columns)
    return simulate


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_bench_figures(bench, monkeypatch):
    monkeypatch.setattr(trim, "simulate", fake_simulate())
    figures = trim.main([])
    # 1.08 (43 + c)/50 is nearest 1 at c = 3
    assert figures["code"] == 3
    assert figures["ac_runs"] == 8
    assert figures["f0_error_500_pct"] == pytest.approx(100 * (1.08 * 46 / 50 - 1), abs=0.05)
    assert figures["f0_error_8k_pct"] == pytest.approx(100 * (1.08 * 46 / 50 - 1), abs=0.05)
    assert figures["drift_500_pct"] == pytest.approx(100 * (300.15 / 273.15 - 1), abs=0.05)
    assert figures["drift_8k_pct"] == pytest.approx(100 * (300.15 / 273.15 - 1), abs=0.05)
    assert figures["q_500_c0"] == pytest.approx(2.0, rel=0.01)
    assert figures["q_8k_c0"] == pytest.approx(1.86, rel=0.01)
    assert figures["q_8k_c15"] == pytest.approx(2.16, rel=0.01)
    assert set(figures) == {"code", "ac_runs", "f0_error_500_pct", "f0_error_8k_pct", "drift_500_pct",
                            "drift_8k_pct", "q_500_c0", "q_500_c15", "q_8k_c0", "q_8k_c15"}

    # the search ran at 27 C and 1.2 V, the held code at the corner
    run = bench / "run"
    assert ".temp 27" in (run / "trim_500_c03" / "header.spice").read_text()
    assert os.path.realpath(run / "own_500_c03" / "header.spice") == str(bench / "header.spice")
    assert "trim_code = 3" in (run / "own_8k_c03" / "setting.spice").read_text()
    assert sorted(path.name for path in run.glob("trim_8k_*")) == ["trim_8k_c03", "trim_8k_c04"]


def test_bench_8k_decides(bench, monkeypatch):
    # 8 kHz 1 % below the law: code 3 leaves it at -1.6 %, code 4 at +0.5 %
    monkeypatch.setattr(trim, "simulate", fake_simulate(tracking=0.99))
    figures = trim.main([])
    assert figures["code"] == 4
    assert figures["ac_runs"] == 7
    assert figures["f0_error_500_pct"] == pytest.approx(100 * (1.08 * 47 / 50 - 1), abs=0.05)
    assert figures["f0_error_8k_pct"] == pytest.approx(100 * (0.99 * 1.08 * 47 / 50 - 1), abs=0.05)
    run = bench / "run"
    assert sorted(path.name for path in run.glob("trim_8k_*")) == ["trim_8k_c03", "trim_8k_c04"]


def test_bench_failed_run_raises(bench, monkeypatch):
    monkeypatch.setattr(trim, "simulate", fake_simulate(garble=7))
    with pytest.raises(data.MeasureError, match="must be positive"):
        trim.main([])


@pytest.mark.parametrize("unreadable", ["trim_8k_c04", "trim_500_c05"])
def test_bench_unreadable_run_raises(bench, monkeypatch, unreadable):
    monkeypatch.setattr(trim, "simulate", fake_simulate(unreadable=unreadable))
    with pytest.raises(data.MeasureError, match="line 20 does not parse"):
        trim.main([])


def test_command_without_header_prints_nothing(command, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    assert "SIGNOFF_HEADER is not set" in command("trim", environment=environment).reason()


# ----------------------------------------------------------------------------
# Deck and configuration
# ----------------------------------------------------------------------------

def test_deck_takes_the_run_folder():
    text = (ROOT / trim.DECK).read_text()
    for name in ("header.spice", "cells.spice", "setting.spice"):
        assert f".include {name}" in text
    assert "wrdata ac.dat bp_mag lp_mag" in text


def test_bench_lists_every_leaf_cell():
    with open(ROOT / "signoff" / "digsos.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    (bench,) = [bench for bench in configuration["bench"] if bench["name"] == "trim"]
    assert bench["command"] == "python3 -m measure.trim"
    assert sorted(bench["cell"]) == sorted(configuration["library"]["cells"])
