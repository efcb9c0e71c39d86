#!/usr/bin/env python3
# =============================================================================
# bandgap_core.py   draws the layout of bandgap_core
# =============================================================================

import math
import os
import pathlib
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Device sizes and unit counts (um)
# -----------------------------------------------------------------------------

Q1_UNITS        = 24
Q2_UNITS        = 192
ARRAY_COLUMNS   = 12
ARRAY_ROWS      = 18

MIRROR_W        = 28.0
MIRROR_L        = 20.0
MIRROR_FINGERS  = 4
COPY_W          = 7.0              # M5, the cascode-bias copy
COPY_FINGERS    = 1
CASCODE_W       = 14.0
CASCODE_L       = 2.0
CASCODE_FINGERS = 4

BIAS_NMOS_W     = 2.0              # XMN5, XMN6
BIAS_NMOS_L     = 8.0
BIAS_PMOS_W     = 1.0              # XMB
BIAS_PMOS_L     = 14.0
BIAS_CAP_W      = 20.0             # XCB
BIAS_CAP_L      = 20.0

UNIT_R_W        = 1.0
UNIT_R_L        = 19.4
R1A_UNITS       = 53
R1B_UNITS       = 53
R2_UNITS        = 5
R3_UNITS        = 61

ROOT   = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "bandgap_core.gds"
KIT    = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# -----------------------------------------------------------------------------
# Kit layers and libraries
# -----------------------------------------------------------------------------

sys.path.append(str(KIT / "libs.tech/klayout/python"))
sys.path.append(str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "NWell": (31, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Metal3": (30, 0), "Via2": (29, 0), "Metal4": (50, 0), "Via3": (49, 0),
    "Metal5": (67, 0), "Via4": (66, 0), "TopMetal1": (126, 0), "TopVia1": (125, 0), "ThickGateOx": (44, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bandgap_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PINS.items()}

layout.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.cell("npn13G2")
for cell in list(layout.top_cells()):
    if cell.cell_index() not in (top.cell_index(), npn.cell_index()):
        layout.prune_cell(cell.cell_index(), -1)


def um(value):
    return f"{value:g}u"


pcells = {}


def device(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, lower, upper, pad=(0.4, 0.4)):
    """Stacked vias from metal `lower` to `upper` (1 to 5) with pads of pad (x, y)."""
    for level in range(lower, upper + 1):
        box(METALS[level - 1], x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)
    for level in range(lower, upper):
        box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts(x1, y1, x2, y2):
    """Fills a rectangle with 0.16 um contacts at 0.36 um pitch, centred."""
    columns = max(1, int((x2 - x1 - 0.16) / 0.36 + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.36 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.18
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.18
    for i in range(columns):
        for j in range(rows):
            cx, cy = x0 + i * 0.36, y0 + j * 0.36
            box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def ptap(x1, y1, x2, y2):
    """Contacted p+ substrate tie with its Metal1."""
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("Metal1", x1, y1, x2, y2)
    contacts(x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


def ntap(x1, y1, x2, y2):
    """Contacted n+ well tie with its Metal1; the caller draws the NWell."""
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    contacts(x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


def label(name, metal, x, y, size=0.4):
    top.shapes(pin_layer[metal]).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(pin_layer[metal]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


# -----------------------------------------------------------------------------
# Arrangements
# -----------------------------------------------------------------------------

def q1_sites():
    """Q1 at the centre of every 3 x 3 block, so its centroid is the array's."""
    sites = {(column, row) for column in range(1, ARRAY_COLUMNS, 3) for row in range(1, ARRAY_ROWS, 3)}
    assert len(sites) == Q1_UNITS
    assert sum(c for c, _ in sites) * 2 == (ARRAY_COLUMNS - 1) * Q1_UNITS
    assert sum(r for _, r in sites) * 2 == (ARRAY_ROWS - 1) * Q1_UNITS
    return sites


def mirror_pattern():
    """Legs A to D (M1 to M4) as ABCD DCBA groups with the copy E at the centre."""
    groups = [("A", "B", "C", "D") if index % 2 == 0 else ("D", "C", "B", "A") for index in range(MIRROR_FINGERS)]
    left = [leg for group in groups[: MIRROR_FINGERS // 2] for leg in group]
    right = [leg for group in groups[MIRROR_FINGERS // 2:] for leg in group]
    return ["dummy"] + left + ["E"] * COPY_FINGERS + right + ["dummy"]


def resistor_rows():
    """Two rows of unit strips, each resistor point-symmetric about the block centre.

    A strip in row 0, column i pairs with row 1, column N-1-i. Odd units left
    over take the pairs next to the centre, R2 the pairs nearest it, and the
    other resistors share the remaining columns of row 0 in proportion.
    """
    counts = {"R1a": R1A_UNITS, "R1b": R1B_UNITS, "R2": R2_UNITS, "R3": R3_UNITS}
    columns = (sum(counts.values()) + 1) // 2
    order = sorted(range(columns), key=lambda column: (abs(column - (columns - 1) / 2), column))
    rows = [[None] * columns, [None] * columns]

    leftovers = [name for name, count in counts.items() if count % 2]
    if len(leftovers) % 2:
        leftovers.append("dummy")
    for index in range(0, len(leftovers), 2):
        column = order.pop(0)
        rows[0][column], rows[1][columns - 1 - column] = leftovers[index], leftovers[index + 1]
    for _ in range(counts["R2"] // 2):
        column = order.pop(0)
        rows[0][column] = rows[1][columns - 1 - column] = "R2"

    pairs = {name: counts[name] // 2 for name in ("R1a", "R1b", "R3")}
    placed = {name: 0 for name in pairs}
    for column in sorted(order):
        # the resistor furthest behind its share of the row
        name = min(pairs, key=lambda n: (placed[n] + 1) / pairs[n] if pairs[n] else 9e9)
        placed[name] += 1
        rows[0][column] = rows[1][columns - 1 - column] = name
    assert placed == pairs
    return [["dummy"] + row + ["dummy"] for row in rows]


# =============================================================================
# Bipolar array
# =============================================================================

CELL_W, CELL_H = 6.7, 7.11
CELL_X0, CELL_Y0 = 3.35, 3.33              # origin of npn13G2 inside its cell box
COLUMNS, ROWS = ARRAY_COLUMNS + 2, ARRAY_ROWS + 2

ARRAY_X, ARRAY_Y = 2.5, 2.5                 # lower left corner of the dummy ring
ARRAY_RIGHT = ARRAY_X + COLUMNS * CELL_W
ARRAY_TOP = ARRAY_Y + ROWS * CELL_H
TIE_GAP, TIE_W = 0.7, 1.2                  # substrate ring around the array
RING_IN = (ARRAY_X - TIE_GAP, ARRAY_Y - TIE_GAP, ARRAY_RIGHT + TIE_GAP, ARRAY_TOP + TIE_GAP)
RING_OUT = (RING_IN[0] - TIE_W, RING_IN[1] - TIE_W, RING_IN[2] + TIE_W, RING_IN[3] + TIE_W)
X_BUS = RING_OUT[2] + 2.0                  # Metal5 buses of x and z
Z_BUS = X_BUS + 2.0
ROW_X_OFFSET, ROW_Z_OFFSET = -0.6, 0.6     # x and z Metal3 rows about the emitter


def cell_origin(column, row):
    return ARRAY_X + CELL_X0 + column * CELL_W, ARRAY_Y + CELL_Y0 + row * CELL_H


def draw_array():
    sites = q1_sites()
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = cell_origin(column, row)
            place(npn, x, y)
            dummy = column in (0, COLUMNS - 1) or row in (0, ROWS - 1)

            # base and collector joined beside the emitter
            box("Metal1", x - 0.975, y - 1.26, x + 1.9, y - 1.02)
            box("Metal1", x - 0.925, y + 1.01, x + 1.9, y + 1.25)
            box("Metal1", x + 1.4, y - 1.26, x + 1.9, y + 1.25)
            if dummy:
                box("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            elif (column - 1, row - 1) in sites:
                via(x + 1.65, y + ROW_X_OFFSET, 1, 3)
            else:
                via(x + 1.65, y + ROW_Z_OFFSET, 1, 3)

            # contacts on the cell's own p+ ring, so the ring is a real tie
            for side in (-2.9, 2.9):
                for index in range(18):
                    cy = y - 2.95 + index * 0.36
                    box("Cont", x + side - 0.08, cy - 0.08, x + side + 0.08, cy + 0.08)

    # ring straps on Metal1 along every column boundary
    for column in range(COLUMNS + 1):
        left = ARRAY_X + column * CELL_W - (0.55 if column else 0.0) - 0.2
        right = ARRAY_X + column * CELL_W + (0.55 if column < COLUMNS else 0.0) + 0.2
        box("Metal1", max(left, ARRAY_X + 0.2) if column == 0 else left, RING_OUT[1],
            min(right, ARRAY_RIGHT - 0.2) if column == COLUMNS else right, RING_OUT[3])

    # emitters on Metal2 columns, joined by vss bars over the ring
    for column in range(COLUMNS):
        x, _ = cell_origin(column, 0)
        box("Metal2", x - 0.925, RING_OUT[1], x + 0.925, RING_OUT[3])

    # substrate ring
    ptap(RING_OUT[0], RING_OUT[1], RING_OUT[2], RING_IN[1])
    ptap(RING_OUT[0], RING_IN[3], RING_OUT[2], RING_OUT[3])
    ptap(RING_OUT[0], RING_IN[1], RING_IN[0], RING_IN[3])
    ptap(RING_IN[2], RING_IN[1], RING_OUT[2], RING_IN[3])
    for y1, y2 in ((RING_OUT[1], RING_IN[1]), (RING_IN[3], RING_OUT[3])):
        box("Metal2", RING_OUT[0], y1, RING_OUT[2], y2)
        for index in range(int((RING_OUT[2] - RING_OUT[0] - 1.0) / 1.0)):
            cx = RING_OUT[0] + 1.0 + index * 1.0
            box("Via1", cx - 0.095, (y1 + y2) / 2 - 0.095, cx + 0.095, (y1 + y2) / 2 + 0.095)

    # x and z rows on Metal3, to their Metal5 buses at the right
    first, _ = cell_origin(1, 0)
    for row in range(1, ROWS - 1):
        _, y = cell_origin(0, row)
        hline("Metal3", first + 1.3, X_BUS + 0.3, y + ROW_X_OFFSET, 0.5)
        hline("Metal3", first + 1.3, Z_BUS + 0.3, y + ROW_Z_OFFSET, 0.5)
        via(X_BUS, y + ROW_X_OFFSET, 3, 5)
        via(Z_BUS, y + ROW_Z_OFFSET, 3, 5)
    _, bottom = cell_origin(0, 1)
    _, upper = cell_origin(0, ROWS - 2)
    return bottom, upper


# =============================================================================
# Mirror and cascode rows
# =============================================================================

LEGS = {"A": 0, "B": 1, "C": 2, "D": 3}
MIRROR_FINGER_W = MIRROR_W / MIRROR_FINGERS
CASCODE_FINGER_W = CASCODE_W / CASCODE_FINGERS
assert abs(COPY_W / COPY_FINGERS - MIRROR_FINGER_W) < 1e-9, "mirror and copy fingers must be equal"
FINGER_GAP = 0.6
PITCH = max(MIRROR_FINGER_W, CASCODE_FINGER_W) + FINGER_GAP

TRACK = 0.9                                 # pitch of the Metal2 routing lines
BLOCK_X = Z_BUS + 8.0                       # left edge of the n-well
BLOCK_Y = RING_OUT[1]


def finger(kind, width, length, x_centre, y_bottom):
    """One PCell finger turned so that source is at the bottom and drain at the top."""
    cell = device(kind, w=um(width), l=um(length), ng="1")
    place(cell, x_centre + width / 2, y_bottom, 90)
    return y_bottom + length + 0.68


def gate_band(x1, x2, y_bottom, length, taps, line=None):
    """Poly band over the fingers' gates, contacted at the x positions in taps.

    Each tap is a contact column with a Metal1 strip and a via onto the Metal2
    line drawn over the band from line[0] to line[1] with width line[2].
    """
    band_low, band_high = y_bottom + 0.34, y_bottom + length + 0.34
    middle = (band_low + band_high) / 2
    box("GatPoly", x1, band_low, x2, band_high)
    for x in taps:
        contacts(x - 0.08, band_low + 0.35, x + 0.08, band_high - 0.35)
        box("Metal1", x - 0.105, band_low + 0.3, x + 0.105, band_high - 0.3)
        if line:
            box("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    if line:
        hline("Metal2", line[0], line[1], middle, line[2])
    return middle


def tie_dummy(centre, y_bottom, width, length, outward):
    """Dummy finger with gate, source and drain on the bottom vdd bus."""
    edge = centre + outward * (width / 2 + 0.18)
    band_low, band_high = y_bottom + 0.34, y_bottom + length + 0.34
    box("GatPoly", edge - outward * 0.18, band_low, edge + outward * 0.62, band_high)
    tap = edge + outward * 0.3
    contacts(tap - 0.08, band_low + 0.35, tap + 0.08, band_high - 0.35)
    box("Metal1", tap + outward * 0.2, band_low + 0.3, centre, band_high - 0.3)
    box("Metal1", centre - 0.5, y_bottom + 0.07, centre + 0.5, y_bottom + length + 0.61)


def draw_mirrors():
    pattern = mirror_pattern()
    count = len(pattern)
    centres = [BLOCK_X + 3.0 + PITCH / 2 + index * PITCH for index in range(count)]
    left_edge = centres[0] - MIRROR_FINGER_W / 2
    right_edge = centres[-1] + MIRROR_FINGER_W / 2
    inner = (centres[1] - MIRROR_FINGER_W / 2 - 0.18, centres[-2] + MIRROR_FINGER_W / 2 + 0.18)
    gaps = [(centres[index] + centres[index + 1]) / 2 for index in range(1, count - 2)]

    # bottom well tie and vdd bus
    tie_low = BLOCK_Y + 1.0
    mirror_y = tie_low + 2.2
    ntap(left_edge - 2.0, tie_low, right_edge + 6.0, tie_low + 1.0)
    box("Metal1", left_edge - 2.0, tie_low, right_edge + 0.5, mirror_y + 0.23)

    # mirror row
    for centre in centres:
        finger("pmosHV", MIRROR_FINGER_W, MIRROR_L, centre, mirror_y)
    mirror_top = mirror_y + MIRROR_L + 0.68
    gate_y = gate_band(*inner, mirror_y, MIRROR_L, gaps, (left_edge - 1.0, inner[1], 1.0))

    # drain lines d1 to d4 and d5 between the rows
    channel = [mirror_top + 1.0 + index * TRACK for index in range(5)]
    cascode_y = channel[-1] + 1.2

    # cascode row, with a gap above the copy
    for centre, leg in zip(centres, pattern):
        if leg != "E":
            finger("pmosHV", CASCODE_FINGER_W, CASCODE_L, centre, cascode_y)
    cascode_top = cascode_y + CASCODE_L + 0.68
    vcas_y = gate_band(*inner, cascode_y, CASCODE_L, gaps, (inner[0], right_edge + 6.5, 0.6))

    outputs = [cascode_top + 1.0 + index * TRACK for index in range(4)]
    tie_high = outputs[-1] + 1.0
    ntap(left_edge - 2.0, tie_high, right_edge + 2.0, tie_high + 1.0)

    # vdd straps at both ends join the two well ties
    for x in (left_edge - 1.7, right_edge + 1.7):
        vline("Metal1", x, tie_low, tie_high + 1.0, 0.6)

    # one pSD area over each row, whatever the finger widths
    for bottom, width, length in ((mirror_y, MIRROR_FINGER_W, MIRROR_L), (cascode_y, CASCODE_FINGER_W, CASCODE_L)):
        box("pSD", centres[0] - width / 2 - 0.4, bottom - 0.18, centres[-1] + width / 2 + 0.4, bottom + length + 0.86)

    # drains, cascode sources and dummies
    reach = {leg: [] for leg in "ABCDE"}
    for index, (centre, leg) in enumerate(zip(centres, pattern)):
        if leg == "dummy":
            outward = -1 if index == 0 else 1
            tie_dummy(centre, mirror_y, MIRROR_FINGER_W, MIRROR_L, outward)
            tie_dummy(centre, cascode_y, CASCODE_FINGER_W, CASCODE_L, outward)
            vline("Metal1", centre, mirror_top - 0.2, cascode_y + 0.23, 0.6)
            continue
        reach[leg].append(centre)
        if leg == "E":
            vline("Metal1", centre, mirror_top - 0.2, channel[4] + 0.2, 0.6)
            via(centre, channel[4], 1, 2)
            continue
        vline("Metal1", centre, mirror_top - 0.2, cascode_y + 0.23, 0.6)
        via(centre, channel[LEGS[leg]], 1, 2)
        vline("Metal1", centre, cascode_top - 0.2, outputs[LEGS[leg]] + 0.2, 0.6)
        via(centre, outputs[LEGS[leg]], 1, 2)
    for leg, index in LEGS.items():
        hline("Metal2", min(reach[leg]) - 0.2, max(reach[leg]) + 0.2, channel[index], 0.4)
        hline("Metal2", left_edge - 0.5, max(reach[leg]) + 0.2, outputs[index], 0.4)
    return {
        "left": left_edge, "right": right_edge, "copy": reach["E"][0],
        "gate": gate_y, "vcas": vcas_y, "d5": channel[4], "outputs": outputs,
        "mirror_y": mirror_y, "cascode_y": cascode_y, "tie_low": tie_low, "tie_high": tie_high,
        "well_top": tie_high + 2.0,
    }


# =============================================================================
# Cascode bias: XMB in the mirror well, XMN5 and XMN6
# =============================================================================

def draw_bias(mirrors):
    mirror_y, right = mirrors["mirror_y"], mirrors["right"]
    vcas_y, d5_y = mirrors["vcas"], mirrors["d5"]

    # XMB, diode from vdd, in the mirror well
    xmb = right + 4.3
    finger("pmosHV", BIAS_PMOS_W, BIAS_PMOS_L, xmb, mirror_y)
    gate_pad = xmb + BIAS_PMOS_W / 2 + 0.48
    gate_band(xmb - BIAS_PMOS_W / 2 - 0.18, gate_pad + 0.32, mirror_y, BIAS_PMOS_L, [gate_pad])
    vline("Metal1", gate_pad, mirror_y + BIAS_PMOS_L - 0.5, vcas_y + 0.2, 0.4)
    via(gate_pad, vcas_y, 1, 2)
    vline("Metal1", xmb, mirror_y + BIAS_PMOS_L + 0.45, vcas_y + 0.2, 0.4)
    via(xmb, vcas_y, 1, 2)
    box("Metal1", xmb - BIAS_PMOS_W / 2 - 0.3, mirrors["tie_low"], xmb + BIAS_PMOS_W / 2, mirror_y + 0.23)
    well_right = gate_pad + 2.5
    box("NWell", mirrors["left"] - 3.0, BLOCK_Y, well_right, mirrors["tie_high"] + 2.0)
    box("ThickGateOx", mirrors["left"] - 3.0, BLOCK_Y, well_right, mirrors["tie_high"] + 2.0)

    # XMN5 and XMN6 on one gate band (d5), sources on a tied vss bus
    first = well_right + 3.5
    nmos = [first, first + BIAS_NMOS_W + FINGER_GAP]
    for x in nmos:
        finger("nmosHV", BIAS_NMOS_W, BIAS_NMOS_L, x, mirror_y)
    low, high = nmos[0] - BIAS_NMOS_W / 2, nmos[1] + BIAS_NMOS_W / 2
    pads = [high + 0.48]
    gate_band(low - 0.18, high + 0.8, mirror_y, BIAS_NMOS_L, pads)
    tie_low = mirrors["tie_low"]
    ptap(low - 1.5, tie_low, high + 1.5, tie_low + 1.0)
    box("Metal1", low - 1.5, tie_low, high, mirror_y + 0.23)
    box("ThickGateOx", well_right - 0.5, BLOCK_Y, high + 2.5, mirror_y + BIAS_NMOS_L + 1.5)
    drain_top = mirror_y + BIAS_NMOS_L + 0.45
    vline("Metal1", nmos[0], drain_top, d5_y + 0.2, 0.4)
    via(nmos[0], d5_y, 1, 2)
    vline("Metal1", nmos[1], drain_top, vcas_y + 0.2, 0.4)
    via(nmos[1], vcas_y, 1, 2)
    vline("Metal1", pads[0], mirror_y + BIAS_NMOS_L - 0.5, d5_y + 0.2, 0.4)
    via(pads[0], d5_y, 1, 2)
    hline("Metal2", mirrors["copy"] - 0.2, pads[0] + 0.2, d5_y, 0.4)

    hline("Metal2", mirrors["right"], nmos[1] + 0.3, vcas_y, 0.6)
    return {"vss": ((low + high) / 2, tie_low + 0.5), "right": pads[0] + 3.0, "vcas_end": nmos[1]}


# =============================================================================
# Resistor block
# =============================================================================

R_PITCH   = 1.3
TRACKS    = {"R1a": 0, "R1b": 1, "R2": 2, "R3": 3}
TERMINALS = {"R1a": ("vss", "x"), "R1b": ("vss", "y"), "R2": ("y", "z"), "R3": ("vss", "vbg")}
OFFSET    = (-0.3, 0.3)                     # stubs and risers of row 0 and row 1 beside the strip centre
SLOT      = (0.3, 0.5)                      # via pads on the stubs and risers


def draw_resistors(x0, y0):
    """Draws the block from its lower left corner and returns its risers and top."""
    rows = resistor_rows()
    unit = device("rppd", w=um(UNIT_R_W), l=um(UNIT_R_L), b="0")
    count = len(rows[0])

    # routing heights: below row 0, between the rows, above row 1
    bottom_vss = y0 + 0.5
    bottom = [y0 + 1.5 + index * TRACK for index in range(4)]
    strip_y = [bottom[-1] + 1.2]
    middle = [strip_y[0] + UNIT_R_L + 1.5 + index * TRACK for index in range(13)]
    strip_y.append(middle[-1] + 1.2)
    top = [strip_y[1] + UNIT_R_L + 1.5 + index * TRACK for index in range(4)]
    top_vss = top[-1] + TRACK + 0.1

    def strip_x(column):
        return x0 + 2.0 + column * R_PITCH + UNIT_R_W / 2

    def head(row, side):
        return strip_y[row] - 0.28 if side == "bottom" else strip_y[row] + UNIT_R_L + 0.28

    def track(row, side, kind, name=None):
        if kind == "vss":
            return {(0, "bottom"): bottom_vss, (1, "top"): top_vss}.get((row, side), middle[8])
        if kind == "cross":
            return middle[4 + TRACKS[name]]
        if row == 0:
            return bottom[TRACKS[name]] if side == "bottom" else middle[TRACKS[name]]
        return middle[9 + TRACKS[name]] if side == "bottom" else top[TRACKS[name]]

    def stub(row, column, side, y):
        x = strip_x(column) + OFFSET[row]
        vline("Metal1", x, min(y, head(row, side)), max(y, head(row, side)), 0.3)
        via(x, y, 1, 2, SLOT)
        return x

    for row in (0, 1):
        for column in range(count):
            place(unit, strip_x(column) - UNIT_R_W / 2, strip_y[row])
        for column in (0, count - 1):
            for side in ("bottom", "top"):
                stub(row, column, side, track(row, side, "vss"))

    # vss tracks, joined at the left end
    left = x0 + 0.6
    for y in (bottom_vss, middle[8], top_vss):
        hline("Metal2", left - 0.3, strip_x(count - 1) + 0.6, y, 0.6)
        via(left, y, 2, 3)
    vline("Metal3", left, bottom_vss, top_vss, 0.4)
    risers = [("vss", left, bottom_vss)]

    # series chains: row 0 left to right, then row 1 right to left
    for name in TRACKS:
        chain = [(0, column) for column in range(count) if rows[0][column] == name]
        first_row = len(chain)
        chain += [(1, column) for column in reversed(range(count)) if rows[1][column] == name]
        side = "bottom" if first_row % 2 else "top"
        entry = side
        for index, (row, column) in enumerate(chain):
            exit_side = "top" if side == "bottom" else "bottom"
            if index + 1 < len(chain):
                next_row, next_column = chain[index + 1]
                if next_row == row:
                    y = track(row, exit_side, "link", name)
                    next_side = exit_side
                else:
                    assert exit_side == "top"
                    y = track(row, exit_side, "cross", name)
                    next_side = "bottom"
                x1 = stub(row, column, exit_side, y)
                x2 = stub(next_row, next_column, next_side, y)
                hline("Metal2", min(x1, x2) - 0.15, max(x1, x2) + 0.15, y, 0.4)
                side = next_side
        ends = ((chain[0], entry, TERMINALS[name][0]), (chain[-1], exit_side, TERMINALS[name][1]))
        for (row, column), end_side, net in ends:
            if net == "vss":
                stub(row, column, end_side, track(row, end_side, "vss"))
            else:
                x, y = strip_x(column) + OFFSET[row], head(row, end_side)
                via(x, y, 1, 3, SLOT)
                risers.append((net, x, y, SLOT[0]))
    return risers, top_vss + 0.5, strip_x(count - 1) + 1.0


# =============================================================================
# Channel between the mirror block and the resistor block
# =============================================================================

def draw_channel(channel, connections):
    """Vertical connections run on Metal3 and the channel lines on Metal4."""
    reach = {name: [] for name in channel}
    for net, x, y, *width in connections:
        vline("Metal3", x, min(y, channel[net]) - 0.2, max(y, channel[net]) + 0.2, width[0] if width else 0.4)
        via(x, channel[net], 3, 4)
        reach[net].append(x)
    for net, xs in reach.items():
        hline("Metal4", min(xs) - 0.3, max(xs) + 0.3, channel[net], 0.6)
    return reach


def channel_lines(bottom):
    """Lines from vss to vbg, moved up until the x line clears the pads of the z bus."""
    z_pads = [cell_origin(0, row)[1] + ROW_Z_OFFSET for row in range(1, ROWS - 1)]
    while min(abs(bottom + 1.4 - y) for y in z_pads) < 0.8:
        bottom += 0.1
    return {name: bottom + index * 1.4 for index, name in enumerate(["vss", "x", "y", "z", "vbg"])}


# =============================================================================
# MIM of the cascode bias
# =============================================================================

def draw_cap(x, y, vcas_x, vcas_y, vdd_x, vdd_y):
    """XCB with its Metal5 plate on vcas and its TopMetal1 plate on vdd."""
    cap = device("cmim", w=um(BIAS_CAP_W), l=um(BIAS_CAP_L))
    place(cap, x, y)
    box("Metal5", x + BIAS_CAP_W, y, vcas_x + 0.4, y + 1.0)
    via(vcas_x, y + 0.5, 2, 5)
    vline("Metal2", vcas_x, vcas_y - 0.3, y + 0.7, 0.6)

    box("TopMetal1", vdd_x - 1.0, y + 2.0, x + 2.0, y + 4.0)
    box("TopMetal1", vdd_x - 1.0, vdd_y - 1.0, vdd_x + 1.0, y + 4.0)
    box("TopVia1", vdd_x - 0.21, vdd_y - 0.21, vdd_x + 0.21, vdd_y + 0.21)
    box("Metal5", vdd_x - 0.4, vdd_y - 0.4, vdd_x + 0.4, vdd_y + 0.4)
    via(vdd_x, vdd_y, 1, 5)


# =============================================================================
# Top level
# =============================================================================

def main():
    array_bottom, array_top = draw_array()
    mirrors = draw_mirrors()
    bias = draw_bias(mirrors)

    channel = channel_lines(mirrors["well_top"] + 1.5)
    risers, block_top, block_right = draw_resistors(BLOCK_X, channel["vbg"] + 1.5)
    connections = list(risers)

    # array buses on Metal5, over the channel lines
    for net, x in (("x", X_BUS), ("z", Z_BUS)):
        vline("Metal5", x, min(array_bottom, channel[net]) - 0.5, array_top + 0.5, 0.6)
        via(x, channel[net], 4, 5)
    reach_left = {"x": X_BUS, "z": Z_BUS}

    # vss: array ring along the bottom to the bias NMOS tie, which rises to the channel
    x, y = bias["vss"]
    box("Metal2", RING_OUT[0], RING_OUT[1], x + 0.3, y + 0.2)
    via(x, y, 1, 3)
    connections.append(("vss", x, y))

    # cascode outputs rise to the channel at the left of the well
    for index, net in enumerate(["x", "y", "vbg"]):
        x = BLOCK_X - 1.0 - index * 1.2
        y = mirrors["outputs"][index]
        hline("Metal2", x - 0.2, mirrors["left"], y, 0.4)
        via(x, y, 2, 3)
        connections.append((net, x, y))
    hline("Metal2", BLOCK_X - 0.5, mirrors["left"], mirrors["outputs"][3], 0.4)

    reach = draw_channel(channel, connections)
    for net, x in reach_left.items():
        hline("Metal4", x - 0.3, min(reach[net]), channel[net], 0.6)

    # bias capacitor above the resistor block
    vcas_x = max(block_right, bias["right"]) + 1.5
    cap_x = vcas_x - BIAS_CAP_W - 3.0
    vdd_x = min(mirrors["right"] - 4.0, cap_x - 3.0)
    draw_cap(cap_x, block_top + 1.5, vcas_x, mirrors["vcas"], vdd_x, mirrors["tie_high"] + 0.5)
    hline("Metal2", bias["vcas_end"], vcas_x + 0.3, mirrors["vcas"], 0.6)

    # ports
    for net in ("x", "y", "z", "vbg"):
        label(net, "Metal4", reach_left.get(net, min(reach[net])), channel[net])
    label("vss", "Metal2", RING_OUT[2] + 1.0, RING_OUT[1] + 0.6)
    label("gate", "Metal2", mirrors["left"] - 0.5, mirrors["gate"])
    label("ibias", "Metal2", BLOCK_X, mirrors["outputs"][3])
    label("vdd", "Metal1", mirrors["left"], mirrors["tie_low"] + 0.5)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))


if __name__ == "__main__":
    main()
