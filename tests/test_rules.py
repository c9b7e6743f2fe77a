"""Tests of layout/rules.py, the layout script's own LU.b and wide-metal spacing measurements."""

import os
import sys

import pytest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import rules  # noqa: E402

TOP = "t"


def write(tmp_path, shapes, name="t.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYER[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def nplus(x, y):
    return [("Activ", x, y, x + 1, y + 1)]


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56), ("Metal1", x + 0.35, y + 0.35, x + 0.61, y + 0.61)]


def lu_b(path):
    layout, cell = rules.load(path, TOP)
    return rules.lu_b(layout, cell)


# LU.B

def test_tie_at_19_um_passes(tmp_path):
    path = write(tmp_path, nplus(0, 0) + tie(19, 0))
    assert lu_b(path) == pytest.approx(19.0, abs=0.02)
    assert rules.check_layout(path, TOP) == 0


def test_tie_at_21_um_fails(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0) + tie(21, 0))
    assert lu_b(path) == pytest.approx(21.0, abs=0.02)
    assert rules.check_layout(path, TOP) == 1
    assert "FAILED LU.b" in capsys.readouterr().out


def test_worst_of_two_areas_in_either_order(tmp_path):
    near, far = nplus(15, 0), nplus(-10, 0)
    first = write(tmp_path, near + far + tie(10, 0), "a.gds")
    second = write(tmp_path, far + near + tie(10, 0), "b.gds")
    assert lu_b(first) == pytest.approx(20.0, abs=0.02)
    assert lu_b(second) == pytest.approx(20.0, abs=0.02)


def test_n_plus_inside_a_well_is_not_counted(tmp_path):
    path = write(tmp_path, nplus(0, 0) + nplus(60, 0) + [("NWell", 59, -1, 62, 2)] + tie(5, 0))
    assert lu_b(path) == pytest.approx(5.0, abs=0.02)


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = nplus(0, 0) + tie(5, 0)[:2] + tie(5, 0)[3:]
    assert lu_b(write(tmp_path, shapes)) == float("inf")


def test_no_n_plus_cannot_be_measured(tmp_path):
    with pytest.raises(rules.MeasureError):
        lu_b(write(tmp_path, tie(0, 0)))


# WIDE-METAL SPACING

def pair(layer, width, space, run, narrow=0.2):
    """A wide line and a narrow one beside it, `space` apart over `run`."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + narrow, run)]


def spacing(path, layer, space_rule):
    layout, cell = rules.load(path, TOP)
    for name, width, run, space, violations, closest in rules.wide_spacing(layout, cell):
        if name == layer and space == space_rule:
            return violations, closest
    raise AssertionError(f"no result for {layer} {space_rule}")


@pytest.mark.parametrize("layer, width, rule", [("Metal1", 0.5, 0.22), ("Metal3", 0.5, 0.24)])
def test_wide_line_spacing_below_and_above(tmp_path, layer, width, rule):
    below = write(tmp_path, pair(layer, width, rule - 0.02, 5) + nplus(50, 0) + tie(52, 0), "below.gds")
    above = write(tmp_path, pair(layer, width, rule + 0.02, 5) + nplus(50, 0) + tie(52, 0), "above.gds")
    assert spacing(below, layer, rule) == (1, pytest.approx(rule - 0.02, abs=1e-6))
    assert spacing(above, layer, rule) == (0, pytest.approx(rule + 0.02, abs=1e-6))
    assert rules.check_layout(below, TOP) == 1
    assert rules.check_layout(above, TOP) == 0


def test_narrow_lines_and_short_runs_are_not_held(tmp_path):
    narrow = write(tmp_path, pair("Metal2", 0.39, 0.21, 5), "narrow.gds")
    short = write(tmp_path, pair("Metal2", 1.0, 0.21, 0.9), "short.gds")
    assert spacing(narrow, "Metal2", 0.24)[0] == 0
    assert spacing(short, "Metal2", 0.24)[0] == 0


def test_very_wide_lines_need_0_6_um(tmp_path):
    below = write(tmp_path, pair("Metal5", 12, 0.5, 12, narrow=12), "below.gds")
    above = write(tmp_path, pair("Metal5", 12, 0.7, 12, narrow=12), "above.gds")
    assert spacing(below, "Metal5", 0.6) == (1, pytest.approx(0.5, abs=1e-6))
    assert spacing(above, "Metal5", 0.6)[0] == 0


def test_top_metal2_needs_5_um_beside_wide_long_lines(tmp_path):
    below = write(tmp_path, pair("TopMetal2", 6, 4.5, 60, narrow=2), "below.gds")
    above = write(tmp_path, pair("TopMetal2", 6, 5.5, 60, narrow=2), "above.gds")
    assert spacing(below, "TopMetal2", 5.0)[0] == 1
    assert spacing(above, "TopMetal2", 5.0)[0] == 0


# MISSING OR GARBLED INPUT

def test_missing_layout_fails(tmp_path, capsys):
    assert rules.check_layout(str(tmp_path / "none.gds"), TOP) == 1
    assert "cannot measure" in capsys.readouterr().out


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    assert rules.check_layout(str(path), TOP) == 1
    assert "cannot measure" in capsys.readouterr().out


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, nplus(0, 0) + tie(5, 0))
    assert rules.check_layout(path, "other") == 1


def test_layout_with_no_metal_fails(tmp_path):
    layout, cell = rules.load(write(tmp_path, nplus(0, 0) + tie(5, 0)[:3]), TOP)
    with pytest.raises(rules.MeasureError):
        rules.wide_spacing(layout, cell)
