# =============================================================================
# rule_cases.py - small GDS layouts for the layout rule check
# =============================================================================
import dataclasses

import klayout.db as db

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2   = (134, 0)
METALS      = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


@dataclasses.dataclass
class Case:
    shapes: list
    counts: dict = dataclasses.field(default_factory=dict)
    boxes: dict = dataclasses.field(default_factory=dict)
    child_offset: tuple = None


# -----------------------------------------------------------------------------
# Shape helpers (um)
# -----------------------------------------------------------------------------
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def beside(layer, y, left, right, space, length, shift=0.0, right_length=None):
    """Two vertical lines, the right one raised by shift; run is the overlap."""
    right_length = length if right_length is None else right_length
    x = left + space
    return [(layer, (0.0, y, left, y + length)),
            (layer, (x, y + shift, x + right, y + shift + right_length))]


def write_gds(path, case, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    target = cell
    if case.child_offset is not None:
        target = layout.create_cell("UNIT")
        x, y = case.child_offset
        cell.insert(db.CellInstArray(target.cell_index(),
                                     db.Trans(db.Point(round(x * 1000),
                                                       round(y * 1000)))))
    for layer, box in case.shapes:
        index = layout.layer(*layer)
        target.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
# tie edge at x = 0, so a distance along x is the x coordinate
LATCHUP_CLEAN = Case(
    tie(-2, -5, 0, 5)
    + n_active(5, 0, 19.5, 0.5)
    # N+ in NWell, under PWell block and under nSD block is not judged
    + [(NWELL, (60, -5, 80, 5))] + n_active(65, 0, 75, 0.5)
    + [(PWELL_BLOCK, (90, -5, 110, 5))] + n_active(95, 0, 105, 0.5)
    + [(NSD_BLOCK, (120, -5, 140, 5))] + n_active(125, 0, 135, 0.5)
    # 18.4 um away on the diagonal
    + tie(0, 40, 1, 41) + n_active(13, 53, 14, 54))

LATCHUP_STRIP = Case(
    tie(-2, -5, 0, 5) + n_active(5, 0, 45, 0.5),
    {"LU.b": 1}, {"LU.b": [(20, 0, 45, 0.5)]})

# 21.2 um away on the diagonal, inside a square grown by 20 um
LATCHUP_DIAGONAL = Case(
    tie(0, 0, 1, 1) + n_active(16, 16, 17, 17),
    {"LU.b": 1}, {"LU.b": [(16, 16, 17, 17)]})

LATCHUP_TIE_IN_NWELL = Case(
    tie(-2, -5, 0, 5) + [(NWELL, (-3, -6, 1, 6))] + n_active(5, 0, 15, 0.5),
    {"LU.b": 1}, {"LU.b": [(5, 0, 15, 0.5)]})

LATCHUP_TIE_UNDER_PWELL_BLOCK = Case(
    tie(-2, -5, 0, 5) + [(PWELL_BLOCK, (-3, -6, 1, 6))]
    + n_active(5, 0, 15, 0.5),
    {"LU.b": 1}, {"LU.b": [(5, 0, 15, 0.5)]})

LATCHUP_IN_CHILD = Case(
    LATCHUP_STRIP.shapes, {"LU.b": 1}, {"LU.b": [(120, 7, 145, 7.5)]},
    child_offset=(100, 7))


# -----------------------------------------------------------------------------
# Wide spacing (M1.e: 0.22 um beside wider than 0.30 um over more than 1 um)
# -----------------------------------------------------------------------------
METAL1_CLEAN = Case(
    beside(METAL1, 0, 0.32, 0.20, 0.225, 5)
    + beside(METAL1, 10, 0.30, 0.20, 0.20, 5)
    + beside(METAL1, 20, 0.32, 0.20, 0.20, 5, shift=4.05))

METAL1_FAIL = Case(
    beside(METAL1, 0, 0.32, 0.20, 0.215, 5, shift=3.95),
    {"M1.e": 1}, {"M1.e": [(0.32, 3.95, 0.535, 5)]})


# -----------------------------------------------------------------------------
# Wide spacing (Mn.e: 0.24 um beside wider than 0.39 um over more than 1 um)
# -----------------------------------------------------------------------------
def metaln_clean(level):
    layer = METALS[level]
    return Case(beside(layer, 0, 0.40, 0.20, 0.245, 5)
                + beside(layer, 10, 0.38, 0.20, 0.215, 5)
                + beside(layer, 20, 0.40, 0.20, 0.235, 5, shift=4.05))


def metaln_fail(level):
    rule = f"M{level}.e"
    return Case(beside(METALS[level], 0, 0.40, 0.20, 0.235, 5, shift=3.95),
                {rule: 1}, {rule: [(0.40, 3.95, 0.635, 5)]})


# -----------------------------------------------------------------------------
# Wide spacing (Mn.f: 0.60 um beside wider than 10 um over more than 10 um)
# -----------------------------------------------------------------------------
def plate_clean(level):
    layer = METALS[level]
    return Case(beside(layer, 0, 10.5, 1.0, 0.65, 12)
                + beside(layer, 20, 9.5, 1.0, 0.5, 12)
                + beside(layer, 40, 10.5, 1.0, 0.5, 12, shift=2.5))


def plate_fail(level):
    rule = f"M{level}.f"
    return Case(beside(METALS[level], 0, 10.5, 1.0, 0.55, 12, shift=1.5),
                {rule: 1}, {rule: [(10.5, 1.5, 11.05, 12)]})


# -----------------------------------------------------------------------------
# Wide spacing (TM2.bR: 5 um beside wider than 5 um over more than 50 um)
# -----------------------------------------------------------------------------
TOPMETAL2_CLEAN = Case(
    beside(TOPMETAL2, 0, 5.5, 2.5, 5.5, 55)
    + beside(TOPMETAL2, 100, 4.5, 2.5, 4.5, 60)
    + beside(TOPMETAL2, 200, 5.5, 2.5, 4.5, 60, shift=15)
    # a wide line over an inductor is not wide
    + beside(TOPMETAL2, 300, 5.5, 2.5, 4.5, 60)
    + [(IND, (-1, 299, 6, 361))])

TOPMETAL2_FAIL = Case(
    beside(TOPMETAL2, 0, 5.5, 2.5, 4.5, 60, shift=8),
    {"TM2.bR": 1}, {"TM2.bR": [(5.5, 8, 10, 60)]})


# -----------------------------------------------------------------------------
# Both lines wide
# -----------------------------------------------------------------------------
BOTH_WIDE = {
    "metal1": Case(beside(METAL1, 0, 0.4, 0.4, 0.20, 5),
                   {"M1.e": 1}, {"M1.e": [(0.4, 0, 0.6, 5)]}),
    "metal3": Case(beside(METALS[3], 0, 0.5, 0.5, 0.22, 5),
                   {"M3.e": 1}, {"M3.e": [(0.5, 0, 0.72, 5)]}),
    "metal5_plates": Case(beside(METALS[5], 0, 10.5, 10.5, 0.5, 12),
                          {"M5.f": 1}, {"M5.f": [(10.5, 0, 11.0, 12)]}),
    "topmetal2": Case(beside(TOPMETAL2, 0, 6, 6, 4, 60),
                      {"TM2.bR": 1}, {"TM2.bR": [(6, 0, 10, 60)]}),
}


# -----------------------------------------------------------------------------
# Known-answer table
# -----------------------------------------------------------------------------
CASES = {
    "latchup_clean":                 LATCHUP_CLEAN,
    "latchup_strip":                 LATCHUP_STRIP,
    "latchup_diagonal":              LATCHUP_DIAGONAL,
    "latchup_tie_in_nwell":          LATCHUP_TIE_IN_NWELL,
    "latchup_tie_under_pwell_block": LATCHUP_TIE_UNDER_PWELL_BLOCK,
    "latchup_in_child":              LATCHUP_IN_CHILD,
    "metal1_clean":                  METAL1_CLEAN,
    "metal1_fail":                   METAL1_FAIL,
    "topmetal2_clean":               TOPMETAL2_CLEAN,
    "topmetal2_fail":                TOPMETAL2_FAIL,
}
for level in (2, 3, 4, 5):
    CASES[f"metal{level}_clean"] = metaln_clean(level)
    CASES[f"metal{level}_fail"] = metaln_fail(level)
for level in (1, 2, 3, 4, 5):
    CASES[f"metal{level}_plate_clean"] = plate_clean(level)
    CASES[f"metal{level}_plate_fail"] = plate_fail(level)
for name, case in BOTH_WIDE.items():
    CASES[f"both_wide_{name}"] = case
