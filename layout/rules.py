#!/usr/bin/env python3
# =============================================================================
# rules.py   own measurement of LU.b and wide-line spacing
# =============================================================================
"""Measures two layout rules of SG13G2 on a drawn GDS and prints them as figures.

lu_b_um is the largest distance from any part of an N+ area outside an n-well
to a substrate tie, where only a p+ tap that carries a contact and belongs to
the vss net counts as a tie. spacing_violations counts the places where a
line wider than a rule's width has a neighbour closer than the rule's space
over a parallel run longer than the rule's run.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
CONT        = (6, 0)

# metal stack from the bottom, each metal followed by the via above it
METALS = [
    ("Metal1",    (8, 0),   (19, 0)),
    ("Metal2",    (10, 0),  (29, 0)),
    ("Metal3",    (30, 0),  (49, 0)),
    ("Metal4",    (50, 0),  (66, 0)),
    ("Metal5",    (67, 0),  (125, 0)),
    ("TopMetal1", (126, 0), (133, 0)),
    ("TopMetal2", (134, 0), None),
]

# labels are read on the drawing, label, pin and text purposes of each metal
LABEL_DATATYPES = (0, 1, 2, 25)

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

TIE_LIMIT_UM = 20.0

# (metal, wider than, least space, parallel run longer than), all in um
SPACING_RULES = [
    ("Metal1",    0.30,  0.22, 1.0),
    ("Metal1",    10.0,  0.60, 10.0),
    *[(name, 0.39, 0.24, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 0.60, 10.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0,   5.0,  50.0),
]

# N+ areas are sampled on this grid over the box of each of their trapezoids.
# Every point of an area lies within half a grid diagonal of a sample, so that
# much is added to the largest sampled distance and the figure is never below
# the true one.
SAMPLE_STEP_UM = 0.02


class RuleError(Exception):
    """A layout that cannot be measured."""


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to measure")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    top.flatten(True)
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def p_well(layout, top):
    chip = db.Region(top.bbox())
    return chip - shapes(layout, top, PWELL_BLOCK) - shapes(layout, top, NWELL)


def n_plus_outside_wells(layout, top):
    activ = shapes(layout, top, ACTIV)
    n_active = activ - (shapes(layout, top, PSD) + shapes(layout, top, NSD_BLOCK))
    return n_active & p_well(layout, top)


def substrate_ties(layout, top, net_name="vss"):
    """p+ taps in the p-well that a contact joins to the metal net labelled net_name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def deep(layer, name):
        return extractor.make_layer(layout.layer(*layer), name)

    taps = (deep(ACTIV, "activ") & deep(PSD, "psd")) - deep(NWELL, "nwell") - deep(PWELL_BLOCK, "pwell_block")
    extractor.register(taps, "tap")
    contacts = deep(CONT, "cont")
    extractor.connect(taps)
    extractor.connect(contacts)
    extractor.connect(taps, contacts)

    below = contacts
    for name, metal, via in METALS:
        metal_layer = extractor.make_layer(layout.layer(*metal), name)
        extractor.connect(metal_layer)
        extractor.connect(below, metal_layer)
        for datatype in LABEL_DATATYPES:
            labels = extractor.make_text_layer(layout.layer(metal[0], datatype), f"{name}_text{datatype}")
            extractor.connect(metal_layer, labels)
        if via is not None:
            below = extractor.make_layer(layout.layer(*via), f"{name}_via")
            extractor.connect(metal_layer, below)
    extractor.extract_netlist()

    ties = db.Region()
    wanted = net_name.lower()
    for circuit in extractor.netlist().each_circuit_top_down():
        for net in circuit.each_net():
            names = {part.strip().lower() for part in (net.name or "").split(",")}
            if wanted in names:
                ties += extractor.shapes_of_net(net, taps, True)
    return ties.merged()


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def _edge_arrays(region):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges().each()]
    return np.array(edges, dtype=float).reshape(-1, 4)


def _distances(points, edges):
    """Distance from each point to the nearest of the edges."""
    start, end = edges[:, :2], edges[:, 2:]
    along = end - start
    length = np.maximum((along ** 2).sum(axis=1), 1e-12)
    nearest = np.full(len(points), np.inf)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        share = np.clip(((chunk - start) * along).sum(axis=2) / length, 0, 1)
        foot = start + share[..., None] * along
        nearest[first:first + 4096] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def _samples(polygon, step):
    """Grid points over each trapezoid of the polygon (boxes, for Manhattan shapes)."""
    pieces = db.Region(polygon).decompose_trapezoids_to_region()
    grids = []
    for piece in pieces.each():
        box = piece.bbox()
        xs = np.linspace(box.left, box.right, int(math.ceil(box.width() / step)) + 1)
        ys = np.linspace(box.bottom, box.top, int(math.ceil(box.height() / step)) + 1)
        grids.append(np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2))
    return np.concatenate(grids)


def largest_tie_distance(n_plus, ties, dbu):
    """Largest distance in um from a point of n_plus to the nearest tie; inf with no tie.

    N+ never overlaps a p+ tap, so the distance to a tie is the distance to
    its nearest edge.
    """
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    step = SAMPLE_STEP_UM / dbu
    worst = 0.0
    for polygon in n_plus.each():
        box = polygon.bbox()
        reach = max(box.width(), box.height(), 1)
        while ties.interacting(db.Region(box.enlarged(reach, reach))).is_empty():
            reach *= 2
        corner = np.array([[box.left, box.bottom]], dtype=float)
        found = _distances(corner, _edge_arrays(ties.interacting(db.Region(box.enlarged(reach, reach)))))[0]
        # no point of the area lies farther than this from a tie
        bound = int(found + math.hypot(box.width(), box.height())) + 1
        nearby = _edge_arrays(ties.interacting(db.Region(box.enlarged(bound, bound))))
        worst = max(worst, _distances(_samples(polygon, step), nearby).max())
    return (worst + step / math.sqrt(2)) * dbu


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

def wide_line_violations(metal, width, space, run, dbu):
    """Gaps below space, over a parallel run above run, beside a part of metal wider than width."""
    half = round(width / dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    run_dbu = round(run / dbu)
    gaps = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_dbu + 1, None)
    wide_edges = wide.edges()
    found = []
    for pair in gaps.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > run_dbu:
                found.append(pair)
                break
    return found


def spacing_violations(layout, top):
    by_rule = []
    layers = {name: metal for name, metal, _ in METALS}
    for name, width, space, run in SPACING_RULES:
        metal = shapes(layout, top, layers[name])
        found = wide_line_violations(metal, width, space, run, layout.dbu)
        by_rule.append((name, width, space, run, found))
    return by_rule


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def measure(path, cell_name=None, net_name="vss"):
    layout, top = load(path, cell_name)
    n_plus = n_plus_outside_wells(layout, top)
    ties = substrate_ties(layout, top, net_name)
    distance = largest_tie_distance(n_plus, ties, layout.dbu)
    return {
        "cell": top.name,
        "n_plus_areas": n_plus.count(),
        "ties": ties.count(),
        "lu_b_um": distance,
        "spacing": spacing_violations(layout, top),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--net", default="vss", help="net of the substrate ties")
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.cell, args.net)
    except RuleError as error:
        sys.exit(f"rules: {error}")

    print(f"cell {result['cell']}: {result['n_plus_areas']} N+ areas outside n-wells, "
          f"{result['ties']} contacted p+ taps on {args.net}")
    count = 0
    for name, width, space, run, found in result["spacing"]:
        print(f"{name} wider than {width:g} um, {space:g} um over a run above {run:g} um: "
              f"{len(found)} violations")
        for pair in found[:5]:
            print(f"  at {pair.bbox().center()} (dbu)")
        count += len(found)
    print(f"lu_b_um = {result['lu_b_um']:.4f}")
    print(f"spacing_violations = {count}")


if __name__ == "__main__":
    main()
