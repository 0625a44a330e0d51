#!/usr/bin/env python3
"""Latch-up and wide-line spacing checks"""

import argparse
import math
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Read drawing layers only (sg13g2.lyp, datatype 0)
DRAWING = 0
LAYERS = {
    "Activ": 1,
    "Cont": 6,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Metal3": 30,
    "NWell": 31,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal2": 134,
}

LATCHUP_DISTANCE = 20.0
DISK_VERTICES = 64
REPORTED = 5
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# List the wide-line rules of the kit deck (name, layer, width, run, space in um)
# TM2.bR is only a recommended rule in the kit deck, but a violation fails here too.
SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES.append(SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    SPACING_RULES.append(SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, top_name):
    # Check the file before KLayout guesses a format for it
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error

    # Pick the top cell
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def read_layers(layout, top):
    regions = {}
    for name, number in LAYERS.items():
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def inscribed_disk(radius):
    # Truncate toward the centre so no vertex leaves the true circle
    # Between vertices the 64-gon falls short of the radius by up to 0.12 % (24 nm at
    # 20 um), so N+ that close to the limit off the axes is flagged.
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(inscribed_disk(radius))


def worst_tie_distance(nplus, ties, limit, dbu):
    # Bisect on the grown radius down to 10 nm
    if ties.is_empty():
        return None
    box = nplus.bbox() + ties.bbox()
    low, high = 0, round(limit / dbu)
    if not uncovered(nplus, ties, high).is_empty():
        low, high = high, int(math.hypot(box.width(), box.height())) + round(1.0 / dbu)
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def check_latchup(regions, dbu):
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    print(f"LU.b    Activ {activ.count()}, pSD {psd.count()}, NWell {nwell.count()}, "
          f"Cont {regions['Cont'].count()}, Metal1 {regions['Metal1'].count()} polygons")

    # Derive N+ and the contacted substrate ties
    nplus = activ - psd - nwell
    taps = (activ & psd) - nwell
    contacts = regions["Cont"] & regions["Metal1"]
    ties = taps.interacting(contacts)
    print(f"LU.b    N+ outside NWell {nplus.count()}, p+ taps {taps.count()}, contacted ties {ties.count()}")
    if nplus.is_empty():
        print("LU.b    no N+ area outside NWell, nothing to check")
        return 0

    # Flag every part of N+ beyond the limit
    radius = round(LATCHUP_DISTANCE / dbu)
    missed = uncovered(nplus, ties, radius)
    worst = worst_tie_distance(nplus, ties, LATCHUP_DISTANCE, dbu)
    if worst is None:
        print("LU.b    worst N+ to tie distance: no contacted tie in the layout")
    else:
        print(f"LU.b    worst N+ to tie distance {worst:.2f} um (limit {LATCHUP_DISTANCE:.2f} um)")
    print(f"LU.b    {missed.count()} violations")
    for polygon in list(missed.each())[:REPORTED]:
        print(f"LU.b      N+ beyond {LATCHUP_DISTANCE:.0f} um of a tie at {where(polygon.bbox(), dbu)}")
    return missed.count()


def check_spacing(rule, metal, dbu):
    # Open the layer by the width to keep only the wide parts
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    label = f"{rule.name:<7} {rule.layer}"
    print(f"{label}: {metal.count()} polygons, {wide.count()} parts wider than {rule.width} um")
    if wide.is_empty():
        return 0

    # Measure out to twice the limit so the nearest space can be reported
    # Shielding is left off because it hides notches and neighbours that are wide
    # themselves. A shape behind a nearer neighbour can then be flagged as well.
    limit = round(rule.space / dbu)
    run = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, 2 * limit, False, db.Metrics.Projection, None, run, None, False)
    found = {}
    for pair in pairs.each():
        found.setdefault(pair.bbox(), pair)
    nearest = min((pair.distance() for pair in found.values()), default=None)
    violations = sorted((pair for pair in found.values() if pair.distance() < limit), key=lambda pair: pair.distance())
    if nearest is None:
        print(f"{label}: no space below {um(2 * limit, dbu)} um with a run above {rule.run} um")
    else:
        print(f"{label}: smallest space {um(nearest, dbu)} um with a run above {rule.run} um "
              f"(limit {rule.space} um)")
    print(f"{label}: {len(violations)} violations")
    for pair in violations[:REPORTED]:
        print(f"{label}:   space {um(pair.distance(), dbu)} um at {where(pair.bbox(), dbu)}")
    return len(violations)


def run_checks(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    print(f"reading {path}, top cell {top.name}, dbu {dbu} um")
    regions = read_layers(layout, top)
    if all(region.is_empty() for region in regions.values()):
        raise CheckError(f"{path}: none of the checked layers has drawing shapes under {top.name}")

    violations = check_latchup(regions, dbu)
    for rule in SPACING_RULES:
        violations += check_spacing(rule, regions[rule.layer], dbu)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="top cell (default: the single top cell of the GDS)")
    args = parser.parse_args(argv)

    # Report a check that could not run as a failure
    try:
        violations = run_checks(args.gds, args.top)
    except CheckError as error:
        print(f"error: {error}")
        print("rules: FAIL (check could not run)")
        return 2
    except Exception:
        traceback.print_exc(file=sys.stdout)
        print("rules: FAIL (check could not run)")
        return 2

    if violations:
        print(f"rules: FAIL ({violations} violations)")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
