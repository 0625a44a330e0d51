#!/usr/bin/env python3
"""DAC unit array layout"""

import argparse
import pathlib
import sys
from collections import defaultdict

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from gen_dac_array import CASCODE_L, LINES, SEGMENTS, STACK, UNIT_L, UNIT_W  # noqa: E402

# SG13G2 layers
from sg13g2 import (write_gds, ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_LABEL, METAL2, PSD, VIA1, VIA2, METAL3,
                     METAL3_PIN, METAL3_LABEL, THICK_OXIDE)


def microns(value):
    return float(value.rstrip("u"))


# Unit strip, bottom (source) to top (drain), in um
WIDTH = microns(UNIT_W)
GATE = microns(UNIT_L)
CASCODE = microns(CASCODE_L)
END = 0.4
GAP = 0.5
STRIP = 2 * END + STACK * GATE + STACK * GAP + CASCODE
ROW_PITCH = STRIP + 1.0

# Gate bands from the source up, S4 first
BANDS = [(END + k * (GATE + GAP), END + k * (GATE + GAP) + GATE) for k in range(STACK)]
CASCODE_BAND = (BANDS[-1][1] + GAP, BANDS[-1][1] + GAP + CASCODE)
SOURCE_Y = 0.15
DRAIN_Y = STRIP - 0.15
BAND_CONTACT_Y = [5.4, 15.9, 26.4, 33.4]
CASCODE_CONTACT_Y = (CASCODE_BAND[0] + CASCODE_BAND[1]) / 2
COL_TRACK_Y = STRIP + 0.6

# Via of the H middle net on the lower cell's drain stub, clear of the stub's end
MIDDLE_Y = DRAIN_Y + 0.1

# Cascode-line tracks over the top stack gate, CG_T6 highest. Every cascode stub
# runs down past all twelve tracks, so units differ only in where the via sits.
TRACK_PITCH = 0.5
LINE_TRACK_Y = {line: BANDS[-1][1] - 0.3 - TRACK_PITCH * k for k, line in enumerate(LINES)}
LOWEST_TRACK_Y = min(LINE_TRACK_Y.values())

# Pair of mirrored units between two substrate ties. The stack gates can't cross
# a tie, so they are cut at every tie and contacted at both ends. A tie beside
# every pair gives every unit the same surroundings.
PAIR = 3.3
HEAD = 0.4
STRIP_X = (0.7, 2.0)
ENDCAP = 0.2
TIE_ACTIV = 0.36
TIE_METAL = 0.2
TIE_PITCH_Y = 1.0

# Drawn sizes
CONTACT = 0.16
VIA = 0.19
PAD = 0.26
TRACK = 0.26
BUS = 0.3
BUS_PITCH = 0.7
RAIL = 0.28

# Grid of two rows of 66 units in a ring of dummies. A unit is 45.8 um tall and
# 1.65 um wide, so two rows keep the real grid near square (108.9 x 91.6 um).
# The ring rows above and below are short strips, one 2 um gate between two
# contacted pieces, since the edge effect they stand in for reaches only a few
# microns into the grid.
SHORT_PIECE = 0.6
SHORT_GATE = 2.0
SHORT_STRIP = 2 * SHORT_PIECE + SHORT_GATE
SHORT_PITCH = SHORT_STRIP + 1.0
REAL_ROWS = 2
REAL_COLUMNS = 66
ROWS = REAL_ROWS + 2
COLUMNS = REAL_COLUMNS + 2
PAIRS = COLUMNS // 2

# One quadrant row from the centre out, slots 1 to 31. Slot 0 and slot 32 hold
# the centre cells and the B1 pair, listed in CENTRE and OUTER.
QUADRANT = (
    ["T6", "T5", "T4", "T3", "T2", "T1", "T0", "B3"]
    + ["T0", "T1", "T2", "T3", "T4", "T5", "T6", "B2"]
    + ["T6", "T5", "T4", "T3", "T2", "T1", "T0", "B3"]
    + ["T0", "T1", "T2", "T3", "T4", "T5", "T6"]
)

# Quadrants by (real row, side): 1 upper right, 2 upper left, 3 lower left, 4 lower right.
# H sits on one diagonal of the centre, so its centroid is exact. B0 has no partner,
# so the fourth centre cell is a fill dummy.
CENTRE = {1: "H", 2: "B0", 3: "H", 4: None}
OUTER = {1: "B1", 2: None, 3: "B1", 4: None}

# H's upper cell feeds the middle net from its source, the lower one takes it at its drain
HALF_UPPER = sum(count for _, count in SEGMENTS)
HALF_LOWER = HALF_UPPER + 1


def quadrant(row, side):
    return {(1, 1): 1, (1, -1): 2, (0, -1): 3, (0, 1): 4}[(row, side)]


def plan():
    """Return {(real row, real column): control} for the whole real grid."""
    centre = (REAL_COLUMNS - 1) / 2
    slots = {}
    for row in range(REAL_ROWS):
        for column in range(REAL_COLUMNS):
            offset = column - centre
            side = 1 if offset > 0 else -1
            slot = int(abs(offset) - 0.5)
            number = quadrant(row, side)
            if slot == 0:
                slots[row, column] = CENTRE[number]
            elif slot == len(QUADRANT) + 1:
                slots[row, column] = OUTER[number]
            else:
                slots[row, column] = QUADRANT[slot - 1]
    return slots


def number_units(slots):
    """Return {(real row, real column): (control, unit index)} in netlist order."""
    sizes = dict(SEGMENTS, H=2)
    first, index = {}, 0
    for control, count in SEGMENTS:
        first[control] = index
        index += count
    first["H"] = HALF_UPPER

    # Number each control's cells, upper row first
    order = sorted(slots, key=lambda place: (-place[0], place[1]))
    taken = defaultdict(int)
    units = {}
    for place in order:
        control = slots[place]
        if control is None:
            continue
        units[place] = (control, first[control] + taken[control])
        taken[control] += 1

    # Check the plan against the netlist's table
    if dict(taken) != sizes:
        raise SystemExit(f"placement holds {dict(taken)}, the netlist {sizes}")
    return units


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.layers = {}

    def box(self, layer, left, bottom, right, top):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)


def strip_origin(column):
    """Return (left edge of the strip, side of its contact head) of a grid column."""
    pair, mirrored = divmod(column, 2)
    return pair * PAIR + STRIP_X[mirrored], 1 if mirrored else -1


def draw_pair_gates(draw, pair, base, tracks, bands=None):
    """Draw the shared stack gates of one pair, contacted at both heads.

    Without tracks (a ring row) the gates are tied to the substrate ties beside
    the pair, so that no poly is left floating.
    """
    left = pair * PAIR + STRIP_X[0] - HEAD
    right = pair * PAIR + STRIP_X[1] + WIDTH + HEAD
    for (bottom, top), contact_y in bands or zip(BANDS, BAND_CONTACT_Y):
        draw.box(GATPOLY, left, base + bottom, right, base + top)
        for x, tie in ((left + 0.15, pair * PAIR), (right - 0.15, (pair + 1) * PAIR)):
            draw.square(CONT, x, base + contact_y, CONTACT)
            draw.box(METAL1, x - PAD / 2, base + contact_y - 0.2, x + PAD / 2, base + contact_y + 0.2)
            if tracks:
                draw.via1(x, base + contact_y)
            else:
                draw.box(METAL1, min(x, tie), base + contact_y - PAD / 2, max(x, tie), base + contact_y + PAD / 2)


def draw_unit(draw, column, base, line=None, drain="COL", source="VSSA"):
    """Draw one unit cell, or a dummy when line is None."""
    left, head = strip_origin(column)
    right = left + WIDTH
    centre = left + WIDTH / 2
    contact_x = left - 0.25 if head < 0 else right + 0.25

    # Draw the active strip. A dummy keeps only the pieces beside its gates, so it
    # forms no transistor and the extracted netlist has no devices to drop. Each
    # piece is contacted to a strap on VSSA, since floating islands coupled only
    # by capacitance stalled the simulator's time step.
    if line:
        draw.box(ACTIV, left, base, right, base + STRIP)
    else:
        edges = [0.0] + [y for band in BANDS + [CASCODE_BAND] for y in band] + [STRIP]
        for bottom, top in zip(edges[0::2], edges[1::2]):
            inset_bottom = 0.07 if bottom > 0 else 0.0
            inset_top = 0.07 if top < STRIP else 0.0
            draw.box(ACTIV, left, base + bottom + inset_bottom, right, base + top - inset_top)
            if 0 < bottom and top < STRIP:
                draw.square(CONT, centre, base + (bottom + top) / 2, CONTACT)
        draw.box(METAL1, centre - PAD / 2, base + SOURCE_Y - 0.13, centre + PAD / 2, base + DRAIN_Y + 0.13)

    # Draw the cascode gate, its contact head and the via to its line
    if head < 0:
        draw.box(GATPOLY, left - HEAD, base + CASCODE_BAND[0], right + ENDCAP, base + CASCODE_BAND[1])
    else:
        draw.box(GATPOLY, left - ENDCAP, base + CASCODE_BAND[0], right + HEAD, base + CASCODE_BAND[1])
    draw.square(CONT, contact_x, base + CASCODE_CONTACT_Y, CONTACT)
    draw.box(METAL1, contact_x - PAD / 2, base + LOWEST_TRACK_Y - 0.145,
             contact_x + PAD / 2, base + CASCODE_CONTACT_Y + 0.13)
    tie = left - STRIP_X[0] if head < 0 else left - STRIP_X[1] + PAIR
    if line:
        draw.via1(contact_x, base + LINE_TRACK_Y[line])
    else:
        draw.box(METAL1, min(contact_x, tie), base + CASCODE_CONTACT_Y - PAD / 2,
                 max(contact_x, tie), base + CASCODE_CONTACT_Y + PAD / 2)

    # Contact the drain up to the COL track
    draw.square(CONT, centre, base + DRAIN_Y, CONTACT)
    draw.box(METAL1, centre - PAD / 2, base + DRAIN_Y - 0.13, centre + PAD / 2, base + COL_TRACK_Y + 0.145)
    if line and drain == "COL":
        draw.via1(centre, base + COL_TRACK_Y)
    elif line:
        draw.via1(centre, base + MIDDLE_Y)

    # Join the source to the tie beside it, or to the middle net
    draw.square(CONT, centre, base + SOURCE_Y, CONTACT)
    if source == "VSSA":
        draw.box(METAL1, min(tie, centre - 0.13), base + SOURCE_Y - 0.13,
                 max(tie, centre + 0.13), base + SOURCE_Y + 0.13)
    else:
        reach = -0.35 if head < 0 else 0.35
        draw.box(METAL1, min(centre + reach, centre - 0.15), base + SOURCE_Y - 0.13,
                 max(centre + reach, centre + 0.15), base + SOURCE_Y + 0.13)
        draw.via1(centre, base + SOURCE_Y)
    return centre


def draw_short_dummy(draw, column, base):
    """Draw one short ring strip: two contacted pieces either side of a gate, all on VSSA."""
    left, head = strip_origin(column)
    centre = left + WIDTH / 2
    tie = left - STRIP_X[0] if head < 0 else left - STRIP_X[1] + PAIR
    pieces = [(0.0, SHORT_PIECE - 0.07), (SHORT_PIECE + SHORT_GATE + 0.07, SHORT_STRIP)]
    for bottom, top in pieces:
        draw.box(ACTIV, left, base + bottom, left + WIDTH, base + top)
        draw.square(CONT, centre, base + (bottom + top) / 2, CONTACT)
    low, high = [(bottom + top) / 2 for bottom, top in pieces]
    draw.box(METAL1, centre - PAD / 2, base + low - 0.13, centre + PAD / 2, base + high + 0.13)
    draw.box(METAL1, min(tie, centre - 0.13), base + low - 0.13, max(tie, centre + 0.13), base + low + 0.13)


def row_base(row):
    """Return the bottom of a grid row, the short ring rows included."""
    if row == 0:
        return 0.0
    return SHORT_PITCH + (row - 1) * ROW_PITCH


def draw_ties(draw, bottom, top):
    """Draw a p+ tie between every pair, over the whole height, and the VSSA rails."""
    for pair in range(PAIRS + 1):
        x = pair * PAIR
        draw.box(ACTIV, x - TIE_ACTIV / 2, bottom, x + TIE_ACTIV / 2, top)
        draw.box(PSD, x - TIE_ACTIV / 2 - 0.04, bottom - 0.04, x + TIE_ACTIV / 2 + 0.04, top + 0.04)
        y = bottom + 0.1 + CONTACT / 2
        while y + CONTACT / 2 <= top - 0.1:
            draw.square(CONT, x, y, CONTACT)
            y += TIE_PITCH_Y
        draw.box(METAL1, x - TIE_METAL / 2, bottom - 0.3 - RAIL, x + TIE_METAL / 2, top + 0.3 + RAIL)

    # Join the ties by rails across both ends
    width = PAIRS * PAIR
    draw.box(METAL1, -TIE_METAL / 2, bottom - 0.3 - RAIL, width + TIE_METAL / 2, bottom - 0.3)
    draw.box(METAL1, -TIE_METAL / 2, top + 0.3, width + TIE_METAL / 2, top + 0.3 + RAIL)
    draw.box(METAL1_PIN, -TIE_METAL / 2, top + 0.3, 1.0, top + 0.3 + RAIL)
    draw.label(METAL1_LABEL, "VSSA", 0.5, top + 0.3 + RAIL / 2)


def centroids(units, centres):
    """Print the centroid offset of every line from the centre of the real grid."""
    grid_x = sum(x for x, _ in centres.values()) / len(centres)
    grid_y = sum(y for _, y in centres.values()) / len(centres)
    places = defaultdict(list)
    for place, (control, _) in units.items():
        places[control].append(centres[place])
    print(f"grid centre at ({grid_x:.3f}, {grid_y:.3f}) um")
    print(f"{'line':7s} {'units':>5s} {'dx um':>8s} {'dy um':>8s}")
    for control in [control for control, _ in SEGMENTS] + ["H"]:
        points = places[control]
        dx = round(sum(x for x, _ in points) / len(points) - grid_x, 3) + 0.0
        dy = round(sum(y for _, y in points) / len(points) - grid_y, 3) + 0.0
        print(f"CG_{control:4s} {len(points):5d} {dx:8.3f} {dy:8.3f}")


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("dac_array")
    draw = Drawing(cell)

    # Place and number the units
    slots = plan()
    units = number_units(slots)
    print(f"grid: {REAL_ROWS} x {REAL_COLUMNS} real cells ({len(units)} units, "
          f"{REAL_ROWS * REAL_COLUMNS - len(units)} fill dummies), {ROWS} x {COLUMNS} with the dummy ring")

    # Draw the rows of cells, the ring rows and columns as dummies
    centres = {}
    middle = {}
    short_band = [((SHORT_PIECE, SHORT_PIECE + SHORT_GATE), SHORT_STRIP / 2)]
    for row in range(ROWS):
        base = row_base(row)
        real_row = 0 < row < ROWS - 1
        if not real_row:
            for pair in range(PAIRS):
                draw_pair_gates(draw, pair, base, tracks=False, bands=short_band)
            for column in range(COLUMNS):
                draw_short_dummy(draw, column, base)
            continue
        for pair in range(PAIRS):
            draw_pair_gates(draw, pair, base, tracks=real_row)
        for column in range(COLUMNS):
            place = (row - 1, column - 1)
            control, index = units.get(place, (None, None))
            drain = "middle" if index == HALF_LOWER else "COL"
            source = "middle" if index == HALF_UPPER else "VSSA"
            line = f"CG_{control}" if control else None
            x = draw_unit(draw, column, base, line, drain, source)
            if place in slots:
                centres[place] = (x, base + STRIP / 2)
            if index == HALF_UPPER:
                middle["upper"] = (x, base + SOURCE_Y)
            elif index == HALF_LOWER:
                middle["lower"] = (x, base + MIDDLE_Y)

    # Run the tracks of each real row to their buses
    buses = ["COL", "VBN"] + LINES
    bus_x = {name: -1.5 - BUS_PITCH * k for k, name in enumerate(buses)}
    right = PAIRS * PAIR + 0.3
    track_rows = defaultdict(list)
    for row in range(1, ROWS - 1):
        base = row_base(row)
        track_rows["COL"].append(base + COL_TRACK_Y)
        track_rows["VBN"] += [base + y for y in BAND_CONTACT_Y]
        for line, y in LINE_TRACK_Y.items():
            track_rows[line].append(base + y)
    for name, ys in track_rows.items():
        for y in ys:
            draw.box(METAL2, bus_x[name] - 0.15, y - TRACK / 2, right, y + TRACK / 2)
            draw.via2(bus_x[name], y)

    # Draw the buses at the left edge, labelled at the top
    bottom, top = -1.0, row_base(ROWS - 1) + SHORT_STRIP + 1.0
    for name, x in bus_x.items():
        draw.box(METAL3, x - BUS / 2, bottom, x + BUS / 2, top)
        draw.box(METAL3_PIN, x - BUS / 2, top - 0.6, x + BUS / 2, top)
        draw.label(METAL3_LABEL, name, x, top - 0.3)

    # Route H's middle net over the COL track
    (upper_x, upper_y), (lower_x, lower_y) = middle["upper"], middle["lower"]
    draw.box(METAL2, upper_x - 0.25, upper_y - 0.15, upper_x + 0.25, upper_y + 0.15)
    draw.box(METAL2, lower_x - 0.15, lower_y - 0.25, lower_x + 0.15, lower_y + 0.25)
    draw.via2(upper_x, upper_y)
    draw.via2(lower_x, lower_y)
    draw.box(METAL3, lower_x - BUS / 2, lower_y - 0.15, lower_x + BUS / 2, upper_y + 0.15)
    draw.box(METAL3, min(lower_x, upper_x) - BUS / 2, upper_y - 0.15, max(lower_x, upper_x) + BUS / 2, upper_y + 0.15)

    # Add the ties and the thick oxide over the whole array
    draw_ties(draw, bottom, top)
    draw.box(THICK_OXIDE, -1.0, bottom - 1.0, PAIRS * PAIR + 1.0, top + 1.0)

    centroids(units, centres)
    box = cell.dbbox()
    print(f"cell dac_array: {box.width():.2f} x {box.height():.2f} um, "
          f"real grid {REAL_COLUMNS * PAIR / 2:.1f} x {REAL_ROWS * ROW_PITCH:.1f} um")

    write_gds(layout, path, "layout/dac_array.py")


def main():
    parser = argparse.ArgumentParser(description="Draw the DAC unit array.")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "dac_array.gds")
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
