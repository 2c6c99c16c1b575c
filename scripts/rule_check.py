#!/usr/bin/env python3
# =============================================================================
# rule_check.py - latch-up and wide-metal spacing check
# =============================================================================
import argparse
import math
import pathlib
import sys
import traceback

import klayout.db as db

# -----------------------------------------------------------------------------
# Rule values
# -----------------------------------------------------------------------------
# From the IHP SG13G2 KLayout DRC deck, tables 5.16 Metal1, 5.17 Metaln,
# 5.25 TopMetal2 and 7.2 Latch-up. A line counts as wide when it is wider
# than the width, and a pair fails when it is closer than the space over a
# parallel run longer than the run.
#   rule      layer        gds  space  width   run
SPACING_RULES = [
    ("M1.e",   "Metal1",      8,  0.22,  0.30,   1.0),
    ("M1.f",   "Metal1",      8,  0.60, 10.00,  10.0),
    ("M2.e",   "Metal2",     10,  0.24,  0.39,   1.0),
    ("M2.f",   "Metal2",     10,  0.60, 10.00,  10.0),
    ("M3.e",   "Metal3",     30,  0.24,  0.39,   1.0),
    ("M3.f",   "Metal3",     30,  0.60, 10.00,  10.0),
    ("M4.e",   "Metal4",     50,  0.24,  0.39,   1.0),
    ("M4.f",   "Metal4",     50,  0.60, 10.00,  10.0),
    ("M5.e",   "Metal5",     67,  0.24,  0.39,   1.0),
    ("M5.f",   "Metal5",     67,  0.60, 10.00,  10.0),
    ("TM2.bR", "TopMetal2", 134,  5.00,  5.00,  50.0),
]
LATCHUP_RULE     = "LU.b"
LATCHUP_DISTANCE = 20.0

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# Growing the ties by a polygon inscribed in the circle keeps every reach at
# or below the distance, so the check errs on the safe side by at most
# 20 um * (1 - cos(pi / 64)), about 24 nm, between the axes.
CIRCLE_VERTICES = 64

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------
def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream (bad header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error

    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells "
                             f"({', '.join(tops)}), name one with --cell")
        cell_name = tops[0]
    if not layout.has_cell(cell_name):
        raise CheckError(f"{path} has no cell {cell_name}")
    top = layout.cell(cell_name)
    if top.bbox().empty():
        raise CheckError(f"cell {cell_name} in {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    units = microns / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{microns} um is off the {layout.dbu} um grid")
    return int(round(units))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
# As in the kit's deck, p-well is everything outside NWell and PWell block,
# and a tie is pSD active in p-well, so pSD active under PWell block is no
# tie. The deck also cuts p-well along a 1 nm edge of DigiSub, which is left
# out here. The deck flags only N+ shapes that touch no grown tie at all,
# whereas every part of N+ active beyond the distance is flagged here.
def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    pwell_block = shapes(layout, top, PWELL_BLOCK)
    nsd_block = shapes(layout, top, NSD_BLOCK)

    outside_pwell = nwell + pwell_block
    n_active = activ - psd - nsd_block - outside_pwell
    ties = (activ & psd) - outside_pwell

    radius = to_dbu(layout, LATCHUP_DISTANCE)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
        for k in range(CIRCLE_VERTICES)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    reach.merge()

    far = n_active - reach
    far.merge()
    return [polygon.bbox() for polygon in far.each()]


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
# The wide part is the metal opened by half the width. The check must be
# unshielded: with shielding, each wide line hides behind its own copy in
# the metal layer, so pairs of two wide lines pass (the kit's deck misses
# them this way).
def wide_spacing(layout, top, gds, space, width, run, exclude=None):
    metal = shapes(layout, top, (gds, 0))
    base = metal - exclude if exclude is not None else metal
    half = to_dbu(layout, width / 2)
    wide = base.sized(-half).sized(half)
    wide.merge()

    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Region.Projection, None,
        to_dbu(layout, run) + 1, None, False)

    # a gap between two wide lines is found from both sides
    gaps = db.Region()
    for pair in pairs.each():
        box = pair.bbox()
        if box.width() == 0 or box.height() == 0:
            box = box.enlarged(1, 1)
        gaps.insert(box)
    gaps.merge()
    return [polygon.bbox() for polygon in gaps.each()]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def run_rules(layout, top):
    results = []
    boxes = latchup(layout, top)
    results.append((LATCHUP_RULE, "Activ", boxes))

    inductor = shapes(layout, top, IND)
    for rule, layer, gds, space, width, run in SPACING_RULES:
        # TopMetal2 over an inductor is not taken as wide, as in the kit's deck
        exclude = inductor if rule == "TM2.bR" else None
        boxes = wide_spacing(layout, top, gds, space, width, run, exclude)
        results.append((rule, layer, boxes))
    return results


def report(layout, results):
    for rule, layer, boxes in results:
        for box in boxes:
            micron = box.to_dtype(layout.dbu)
            print(f"violation {rule:<6} {layer:<9} box "
                  f"{micron.left:.3f} {micron.bottom:.3f} "
                  f"{micron.right:.3f} {micron.top:.3f} um")
    for rule, layer, boxes in results:
        print(f"rule_check.{rule} = {len(boxes)}")
    return sum(len(boxes) for _, _, boxes in results)


def main():
    parser = argparse.ArgumentParser(
        description="Latch-up and wide-metal spacing check of a GDS cell")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.cell)
        results = run_rules(layout, top)
    except CheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rule_check: error: internal failure, no rule judged",
              file=sys.stderr)
        return 2

    count = report(layout, results)
    if count:
        print(f"rule_check: {count} violation(s) in {top.name}")
        return 1
    print(f"rule_check: {top.name} is clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
