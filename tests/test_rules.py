# ============================================================================
# test_rules.py             tie distance and wide-line spacing script
# ============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, shapes, name="trial"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(left, bottom):
    return [(ACTIV, (left, bottom, left + 0.78, bottom + 0.78)),
            (PSD, (left - 0.03, bottom - 0.03, left + 0.81, bottom + 0.81))]


def figures(*paths):
    return {name: float(value) for name, value in (line.split(" = ") for line in rules.main(list(paths)))}


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, count", [(19.0, 0), (21.0, 1)])
def test_nplus_distance_to_tie(tmp_path, gap, count):
    # a 0.3 um N+ square whose far corner lies gap um from the tie's edge
    path = draw(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, (0.78 + gap - 0.3, 0, 0.78 + gap, 0.3))])
    result = figures(path)
    assert result["lub_um"] == pytest.approx(gap, abs=0.01)
    assert result["lub_violations"] == count


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    path = draw(tmp_path / "well.gds", tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
    assert figures(path)["lub_um"] == 0


def test_nearest_tie_counts_in_both_orders(tmp_path):
    near_left = draw(tmp_path / "a.gds", tie(0, 0) + tie(60, 0) + [(ACTIV, (10.78, 0, 11.08, 0.3))])
    near_right = draw(tmp_path / "b.gds", tie(60, 0) + tie(0, 0) + [(ACTIV, (48.92, 0, 49.22, 0.3))])
    assert figures(near_left)["lub_um"] == pytest.approx(10.3, abs=0.01)
    assert figures(near_right)["lub_um"] == pytest.approx(11.08, abs=0.01)


def test_nplus_without_any_tie_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", [(ACTIV, (0, 0, 1, 1))])
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.main([path])


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def pair(layer, wide, thin, space, run):
    # a wide line and a 0.2 um line beside it, over a common run
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + space, run, wide + space + thin))]


@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line_space(tmp_path, space, count):
    result = figures(draw(tmp_path / "m1.gds", pair(METAL1, 0.5, 0.2, space, 5)))
    assert result["m1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert result["m1_wide_violations"] == count


def test_wide_line_in_either_order(tmp_path):
    below = draw(tmp_path / "below.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.71, 5, 0.91))])
    above = draw(tmp_path / "above.gds", [(METAL1, (0, 0, 5, 0.2)), (METAL1, (0, 0.41, 5, 0.91))])
    assert figures(below)["m1_wide_violations"] == 1
    assert figures(above)["m1_wide_violations"] == 1


def test_narrow_lines_and_short_runs_are_not_wide_line_cases(tmp_path):
    narrow = draw(tmp_path / "narrow.gds", pair(METAL1, 0.3, 0.2, 0.19, 5))
    short = draw(tmp_path / "short.gds", pair(METAL1, 0.5, 0.2, 0.19, 0.9))
    assert figures(narrow)["m1_wide_violations"] == 0
    assert figures(short)["m1_wide_violations"] == 0


@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_line_space(tmp_path, space, count):
    result = figures(draw(tmp_path / "m2.gds", pair(METAL2, 0.4, 0.2, space, 2)))
    assert result["mx_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert result["mx_wide_violations"] == count


def test_wide_line_space_is_taken_on_one_layer(tmp_path):
    # a wide Metal2 line beside a Metal3 line: no space between layers
    shapes = pair(METAL2, 0.4, 0.2, 0.1, 2)
    shapes[1] = (METAL3, shapes[1][1])
    result = figures(draw(tmp_path / "m2m3.gds", shapes))
    assert result["mx_wide_violations"] == 0


@pytest.mark.parametrize("run, count", [(9.0, 0), (11.0, 1)])
def test_ten_micron_case_needs_width_and_run(tmp_path, run, count):
    result = figures(draw(tmp_path / "m2wide.gds", pair(METAL2, 11, 0.2, 0.5, run)))
    assert result["mx_10um_violations"] == count
    assert result["mx_wide_violations"] == 0


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line_space(tmp_path, space, count):
    result = figures(draw(tmp_path / "tm2.gds", pair(TOPMETAL2, 6, 2, space, 60)))
    assert result["tm2_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert result["tm2_wide_violations"] == count


def test_worst_is_taken_over_cells_in_both_orders(tmp_path):
    tight = draw(tmp_path / "tight.gds", tie(0, 0) + pair(METAL1, 0.5, 0.2, 0.21, 5), "tight")
    loose = draw(tmp_path / "loose.gds", tie(0, 0) + pair(METAL1, 0.5, 0.2, 0.3, 5), "loose")
    for order in ((tight, loose), (loose, tight)):
        result = figures(*order)
        assert result["m1_wide_space_um"] == pytest.approx(0.21, abs=1e-6)
        assert result["m1_wide_violations"] == 1
        assert result["loose_m1_wide_space_um"] == pytest.approx(0.3, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *arguments],
                          capture_output=True, text=True)


def test_missing_layout_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0 and result.stdout == ""
    assert "not found" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 20)
    result = run(str(path))
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr


def test_no_layout_fails():
    result = run()
    assert result.returncode != 0 and "no layout" in result.stderr


def test_cells_are_taken_from_the_netlist(tmp_path):
    draw(tmp_path / "tight.gds", tie(0, 0) + pair(METAL1, 0.5, 0.2, 0.21, 5), "tight")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt tight a b\n.ends tight\n")
    result = {name: float(value) for name, value in
              (line.split(" = ") for line in rules.main(["--netlist", str(netlist), "--folder", str(tmp_path)]))}
    assert result["tight_m1_wide_violations"] == 1


def test_netlist_cell_without_layout_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt undrawn a b\n.ends undrawn\n")
    with pytest.raises(rules.RuleError, match="not found"):
        rules.main(["--netlist", str(netlist), "--folder", str(tmp_path)])
