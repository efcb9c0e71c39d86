# =============================================================================
# test_rules.py   LU.b and wide-line spacing on small layouts
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from layout import rules

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}
METAL1_TEXT = (8, 25)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


# -----------------------------------------------------------------------------
# Layout builder
# -----------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tap(self, x1, y1, x2, y2, net="vss", contact=True):
        """A p+ tap with a contact and a Metal1 strap labelled net."""
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        if contact:
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            self.box(METAL["Metal1"], cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
            self.label(METAL1_TEXT, net, cx, cy)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def distance(drawing, tmp_path):
    return rules.measure(drawing.write(tmp_path))["lu_b_um"]


def violations(drawing, tmp_path):
    return sum(len(found) for *_, found in rules.measure(drawing.write(tmp_path))["spacing"])


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def test_tie_in_line_gives_the_far_edge_distance(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.tap(12, 0, 14, 2)
    assert distance(drawing, tmp_path) == pytest.approx(12.0, abs=0.03)


def test_diagonal_tie_is_euclidean(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 1, 1)
    drawing.tap(10, 10, 11, 11)
    assert distance(drawing, tmp_path) == pytest.approx(10 * math.sqrt(2), abs=0.03)


def test_passing_layout_has_no_violation(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.tap(8, 0, 10, 2)
    drawing.box(METAL["Metal1"], 0, 5, 0.5, 10)
    drawing.box(METAL["Metal1"], 0.75, 5, 1.25, 10)
    result = rules.measure(drawing.write(tmp_path))
    assert result["lu_b_um"] <= rules.TIE_LIMIT_UM
    assert sum(len(found) for *_, found in result["spacing"]) == 0


def test_l_shaped_area_reaches_its_far_arm(tmp_path):
    drawing = Drawing()
    points = [(0, 0), (4, 0), (4, 1), (1, 1), (1, 4), (0, 4)]
    drawing.top.shapes(drawing.layout.layer(*ACTIV)).insert(db.DPolygon([db.DPoint(*p) for p in points]))
    drawing.tap(10, 0, 11, 1)
    assert distance(drawing, tmp_path) == pytest.approx(math.hypot(10, 3), abs=0.03)


def test_tie_just_beyond_the_limit(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.tap(20.2, 0, 22, 2)
    value = distance(drawing, tmp_path)
    assert rules.TIE_LIMIT_UM < value == pytest.approx(20.2, abs=0.03)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_area_wins_in_either_order(tmp_path, order):
    drawing = Drawing()
    areas = [(3, 0, 4, 1), (-14, 0, -13, 1)]
    if order == "far_first":
        areas.reverse()
    for area in areas:
        drawing.n_plus(*area)
    drawing.tap(5, 0, 6, 1)
    assert distance(drawing, tmp_path) == pytest.approx(19.0, abs=0.03)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_nearest_tie_counts_in_either_order(tmp_path, order):
    drawing = Drawing()
    drawing.n_plus(0, 0, 1, 1)
    taps = [(4, 0, 5, 1), (16, 0, 17, 1)]
    if order == "far_first":
        taps.reverse()
    for tap in taps:
        drawing.tap(*tap)
    assert distance(drawing, tmp_path) == pytest.approx(4.0, abs=0.03)


def test_uncontacted_ring_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    for ring in [(-1, -1, 3, -0.5), (-1, 2.5, 3, 3), (-1, -1, -0.5, 3), (2.5, -1, 3, 3)]:
        drawing.tap(*ring, contact=False)
    drawing.box(METAL["Metal1"], 10, 10, 11, 11)
    drawing.label(METAL1_TEXT, "vss", 10.5, 10.5)
    assert distance(drawing, tmp_path) == math.inf


def test_tap_on_another_net_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.tap(4, 0, 5, 2, net="x")
    assert distance(drawing, tmp_path) == math.inf


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.box(NWELL, -1, -1, 3, 3)
    drawing.n_plus(40, 0, 41, 1)
    drawing.tap(45, 0, 46, 1)
    assert distance(drawing, tmp_path) == pytest.approx(5.0, abs=0.03)


def test_kit_bipolar_ring_alone_is_no_tie(tmp_path):
    # The fixed npn13G2 cell holds an uncontacted p+ ring, which the kit's own
    # deck takes for a tie.
    layout = db.Layout()
    layout.read(str(KIT_CELLS))
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(layout.cell("npn13G2").cell_index(), db.Trans()))
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("vss", 0, 0))
    path = tmp_path / "npn.gds"
    layout.write(str(path))
    result = rules.measure(path, "top")
    assert result["n_plus_areas"] >= 1
    assert result["lu_b_um"] == math.inf


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("metal, width, gap, run, expected", [
    ("Metal1",    0.5,  0.20, 5,  1),     # 0.22 beside a line over 0.3
    ("Metal1",    0.5,  0.23, 5,  0),
    ("Metal1",    0.25, 0.20, 5,  0),     # neither line is wide
    ("Metal1",    0.5,  0.20, 0.8, 0),    # run not above 1 um
    ("Metal3",    0.5,  0.22, 5,  1),     # 0.24 beside a line over 0.39
    ("Metal3",    0.38, 0.22, 5,  0),
    ("Metal2",    12,   0.5,  12, 1),     # 0.6 where width and run pass 10
    ("Metal2",    12,   0.5,  9,  0),
    ("Metal1",    12,   0.5,  12, 1),
    ("TopMetal2", 6,    4.0,  60, 1),     # 5 beside a line over 5, run above 50
    ("TopMetal2", 6,    4.0,  40, 0),
    ("TopMetal2", 6,    5.1,  60, 0),
])
def test_wide_line_spacing(tmp_path, metal, width, gap, run, expected):
    drawing = Drawing()
    drawing.box(METAL[metal], 0, 0, width, run)
    drawing.box(METAL[metal], width + gap, 0, width + gap + 0.3 if metal != "TopMetal2" else width + gap + 2.0, run)
    assert violations(drawing, tmp_path) == expected


def test_narrow_pair_beside_a_distant_wide_line_passes(tmp_path):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 0.25, 5)
    drawing.box(METAL["Metal1"], 0.45, 0, 0.7, 5)
    drawing.box(METAL["Metal1"], 5, 0, 7, 5)
    assert violations(drawing, tmp_path) == 0


def test_notch_of_one_wide_shape_counts(tmp_path):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 0.5, 5)
    drawing.box(METAL["Metal1"], 0.7, 0, 1.0, 5)
    drawing.box(METAL["Metal1"], 0, 5, 1.0, 5.5)
    assert violations(drawing, tmp_path) == 1


def test_violations_add_up_over_rules(tmp_path):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 0.5, 5)
    drawing.box(METAL["Metal1"], 0.7, 0, 1.0, 5)
    drawing.box(METAL["Metal3"], 0, 0, 0.5, 5)
    drawing.box(METAL["Metal3"], 0.72, 0, 1.0, 5)
    assert violations(drawing, tmp_path) == 2


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_missing_gds_fails(tmp_path):
    done = run_script(tmp_path / "absent.gds")
    assert done.returncode != 0 and "no such GDS" in done.stderr


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream" * 8)
    done = run_script(path)
    assert done.returncode != 0 and "cannot be read" in done.stderr


def test_unknown_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 1, 1)
    done = run_script(drawing.write(tmp_path), "--cell", "absent_cell")
    assert done.returncode != 0 and "no cell" in done.stderr


def test_script_prints_both_figures(tmp_path):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 2)
    drawing.tap(12, 0, 14, 2)
    drawing.box(METAL["Metal1"], 0, 5, 0.5, 10)
    drawing.box(METAL["Metal1"], 0.7, 5, 1.0, 10)
    done = run_script(drawing.write(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["lu_b_um"]) == pytest.approx(12.0, abs=0.03)
    assert int(figures["spacing_violations"]) == 1
