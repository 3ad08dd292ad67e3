"""Tests for scripts/kit_rules.py on small layouts with known violations."""
from pathlib import Path

import klayout.db as db
import pytest

from figures import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.nmos_cell = None

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def nmos(self, x, y):
        # 4 um by 2 um N+ Activ with one gate, drawn once as a subcell and placed
        if self.nmos_cell is None:
            self.nmos_cell = self.layout.create_cell("nmos")
            self.box(ACTIV, 0, 0, 4, 2, self.nmos_cell)
            self.box(GATPOLY, 1.8, -0.5, 2.2, 2.5, self.nmos_cell)
            self.box(NSD, -0.2, -0.2, 4.2, 2.2, self.nmos_cell)
            for left in (0.5, 3.3):
                self.box(CONT, left, 0.9, left + 0.16, 1.06, self.nmos_cell)
        self.top.insert(db.DCellInstArray(self.nmos_cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)

    def ntap(self, x, y):
        self.box(NWELL, x - 1, y - 1, x + 2, y + 2)
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(NSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)

    def pair(self, layer, x, y, width, gap, length, other_width=None, other_length=None):
        # a line of width x length and a neighbour to its right, both starting at y
        self.box(layer, x, y, x + width, y + length)
        left = x + width + gap
        self.box(layer, left, y, left + (other_width or width), y + (other_length or length))

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_latchup(drawing, violating):
    # The only substrate tie is at the origin and the nearest N+ Activ edge 19.5 um away
    drawing.tie(0, 0)
    drawing.nmos(20.5, 0)
    drawing.nmos(-23.5, 0)

    # An N+ tap inside NWell is no N+ area in PWell, however far from the tie
    drawing.ntap(60, 0)

    if violating:
        # 25 um from the tie, with a pSD Activ inside NWell next to it that is no tie
        drawing.nmos(0, 26)
        drawing.box(NWELL, -4, 25, -1, 28)
        drawing.box(ACTIV, -3, 26, -2, 27)
        drawing.box(PSD, -3.2, 25.8, -1.8, 27.2)


def draw_clean_metal(drawing, y):
    # Metal1: spaces just above the limit, a line exactly 0.3 um wide, a run of exactly 1 um
    drawing.pair(METAL1, 0, y, 0.31, 0.23, 5, other_width=0.16)
    drawing.pair(METAL1, 5, y, 0.30, 0.19, 5, other_width=0.16)
    drawing.box(METAL1, 10, y, 10.31, y + 5)
    drawing.box(METAL1, 10.51, y + 2, 10.67, y + 3)

    # Metal2 to Metal5: a line 0.39 um wide at 0.21 um would break the Metal1 rule
    for step, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        drawing.pair(layer, 20 * step, y + 10, 0.40, 0.25, 5, other_width=0.2)
    drawing.pair(METAL2, 0, y + 20, 0.39, 0.21, 5, other_width=0.2)

    # Wide and long lines at 0.61 um, and at 0.3 um over a run of exactly 10 um
    drawing.pair(METAL1, 0, y + 30, 12, 0.61, 20)
    drawing.pair(METAL1, 40, y + 30, 12, 0.3, 20, other_length=10)
    drawing.pair(METAL3, 80, y + 30, 12, 0.61, 20)
    drawing.pair(METAL3, 120, y + 30, 12, 0.3, 20, other_length=10)

    # TopMetal2: 5.1 um apart, lines exactly 5 um wide, a run of exactly 50 um, an inductor
    drawing.pair(TOPMETAL2, 0, y + 60, 6, 5.1, 60)
    drawing.pair(TOPMETAL2, 30, y + 60, 5, 3, 60)
    drawing.pair(TOPMETAL2, 60, y + 60, 6, 3, 60, other_length=50)
    drawing.pair(TOPMETAL2, 90, y + 60, 6, 3, 60)
    drawing.box(IND, 89, y + 59, 106, y + 121)

    # TopMetal1 has no wide-line rule
    drawing.pair(TOPMETAL1, 120, y + 60, 6, 2, 60)


# Both lines of the last two cases are wide, a gap that the kit's own deck misses
WIDE_CASES = {
    "metal1": lambda drawing, y: drawing.pair(METAL1, 0, y, 0.31, 0.21, 5, other_width=0.16),
    "metal2": lambda drawing, y: drawing.pair(METAL2, 0, y, 0.40, 0.23, 5, other_width=0.2),
    "wide_and_long": lambda drawing, y: drawing.pair(METAL3, 0, y, 12, 0.5, 20),
    "topmetal2": lambda drawing, y: drawing.pair(TOPMETAL2, 0, y, 6, 4, 60),
}


def draw_violating_metal(drawing, y):
    for step, draw in enumerate(WIDE_CASES.values()):
        draw(drawing, y + 100 * step)


def run(path, *extra):
    return run_script(SCRIPT, path, *extra)


def assert_counts(path, lu_b, wide_space, *extra):
    result, figures = run(path, *extra)
    assert result.returncode == 0, result.stderr
    assert figures == {"lu_b_violations": lu_b, "wide_space_violations": wide_space}


def assert_fails(path, *extra):
    result, figures = run(path, *extra)
    assert result.returncode != 0
    assert "kit_rules.py" in result.stderr
    assert figures == {}


def test_clean_layout(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=False)
    draw_clean_metal(drawing, 100)
    assert_counts(drawing.write(tmp_path / "clean.gds"), 0, 0)


def test_one_latchup_violation(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=True)
    assert_counts(drawing.write(tmp_path / "latchup.gds"), 1, 0)


def test_partly_reached_area_passes_as_in_the_kit(tmp_path):
    # The kit flags only N+ areas that the grown ties do not touch at all
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 19, 0, 60, 2)
    assert_counts(drawing.write(tmp_path / "strip.gds"), 0, 0)


def test_diagonal_reach_is_euclidean(tmp_path):
    # N+ Activ 13.5 um off the tie's corner on each axis is 19.1 um away, and 15 um on each axis is 21.2 um
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 14.5, 14.5, 16.5, 16.5)
    drawing.box(ACTIV, -17, -17, -15, -15)
    assert_counts(drawing.write(tmp_path / "diagonal.gds"), 1, 0)


@pytest.mark.parametrize("case", WIDE_CASES)
def test_each_wide_line_case(tmp_path, case):
    drawing = Drawing()
    WIDE_CASES[case](drawing, 0)
    assert_counts(drawing.write(tmp_path / f"{case}.gds"), 0, 1)


def test_one_violation_of_each_wide_line_case(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=False)
    draw_clean_metal(drawing, 100)
    draw_violating_metal(drawing, 400)
    assert_counts(drawing.write(tmp_path / "wide.gds"), 0, len(WIDE_CASES))


def test_named_cell_below_the_top(tmp_path):
    # The device cell alone holds no tie
    drawing = Drawing()
    draw_latchup(drawing, violating=False)
    assert_counts(drawing.write(tmp_path / "cells.gds"), 1, 0, "--cell", "nmos")


def test_netlist_of_the_checked_cell(tmp_path):
    drawing = Drawing(top="namret_core")
    draw_latchup(drawing, violating=True)
    path = drawing.write(tmp_path / "core.gds")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT namret_core vdd vss\nR1 vdd vss 1k\n.ends\n")
    assert_counts(path, 1, 0, "--netlist", netlist)
    netlist.write_text("* cells\n.subckt bmref vdd vss\nR1 vdd vss 1k\n.ends\n")
    assert_fails(path, "--netlist", netlist)
    assert_fails(path, "--netlist", tmp_path / "absent.spice")


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.gds")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(path)


def test_truncated_file_fails(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=True)
    data = drawing.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    assert_fails(path)


def test_no_cell_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "nocell.gds"
    layout.write(str(path))
    assert_fails(path)


def test_unknown_cell_fails(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=True)
    assert_fails(drawing.write(tmp_path / "named.gds"), "--cell", "nokit_core")


def test_two_top_cells_fail(tmp_path):
    drawing = Drawing()
    draw_latchup(drawing, violating=True)
    drawing.box(METAL1, 0, 0, 1, 1, drawing.layout.create_cell("spare"))
    assert_fails(drawing.write(tmp_path / "two.gds"))


def test_cell_without_checked_layers_fails(tmp_path):
    drawing = Drawing()
    drawing.box((63, 0), 0, 0, 1, 1)
    assert_fails(drawing.write(tmp_path / "blank.gds"))
