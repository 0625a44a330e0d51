#!/usr/bin/env python3
"""Column reference layout"""

import argparse
import pathlib

import klayout.db as db

from sg13g2 import write_gds

from bias import (ACTIV, BUS_PITCH, CONT, DIFFUSION, GATPOLY, METAL1, METAL2, NWELL, PSD, THICK_OXIDE, TIE, TRACK,
                  TRACK_PITCH, WELL_MARGIN, Drawing, draw_buses, draw_device)
from dac_array import CONTACT, END, GAP, GATE, HEAD, PAD, PAIR, RAIL, STRIP_X, TIE_ACTIV, TIE_METAL, TIE_PITCH_Y, WIDTH

ROOT = pathlib.Path(__file__).resolve().parent.parent

METAL4 = (50, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

# Strip of four series fingers, the DAC unit's stack with a contact in every gap
SERIES = 4
STRIP = 2 * END + SERIES * GATE + (SERIES - 1) * GAP
BANDS = [(END + k * (GATE + GAP), END + k * (GATE + GAP) + GATE) for k in range(SERIES)]
GAP_Y = [top + GAP / 2 for _, top in BANDS[:-1]]
BAND_CONTACT_Y = [(bottom + top) / 2 for bottom, top in BANDS]
SOURCE_Y = 0.15
DRAIN_Y = STRIP - 0.15
ROW_PITCH = STRIP + 1.7

# Middle nodes from the bottom gap up, and the tracks they run on
MIDDLE = {"R": ["mrc", "mrb", "mra"], "K": ["mkc", "mkb", "mka"]}
MIDDLE_OFFSET = {"R": 0.9, "K": -0.9}
DRAIN = {"R": ("VBN", STRIP + 0.6), "K": ("cas_p", STRIP + 1.2)}

# Three rows of 54 pairs, a dummy strip at each end of a row. The cascode
# mirror's fingers are spread through the diode's, 21, 22 and 21 to a row,
# the outer rows mirrored, so both centroids fall on the array centre.
ROWS = 3
PAIRS = 54
MIRROR_FINGERS = [21, 22, 21]
DIODE_FINGERS = 254
X0 = 9.0

# Left-edge buses, labelled at the top
BUSES = ["VSSA", "VDDA", "VBN", "VCAS", "cas_p"] + MIDDLE["R"] + MIDDLE["K"]
PORTS = {"VBN", "VCAS", "VDDA", "VSSA"}
BUS_X = {name: 0.5 + BUS_PITCH * k for k, name in enumerate(BUSES)}
TRACK_LEFT = 0.2

# VCAS capacitor in two halves of 81.6 x 40.8 um, each under the deck's 5625 um2
# limit for one MIM, so the pair keeps the schematic's 81.6 x 81.6 um of area
CAP_WIDTH = 81.6
CAP_HALF = 40.8
CAP_GAP = 1.5
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
VMIM_MARGIN = 0.36


def row_plan(row):
    """Return the 108 strip slots of a row: None for a dummy, 'R' or 'K'."""
    count = MIRROR_FINGERS[row]
    real = 2 * PAIRS - 2
    mirror = {int((j + 0.5) * real / count) for j in range(count)}
    slots = ["K" if k in mirror else "R" for k in range(real)]
    if row == ROWS - 1:
        slots.reverse()
    return [None] + slots + [None]


def strip_place(slot):
    """Return the left edge of a slot's strip and the x of its tie."""
    pair, side = divmod(slot, 2)
    left = X0 + pair * PAIR + STRIP_X[side]
    tie = X0 + (pair + side) * PAIR
    return left, tie


def draw_strip(draw, slot, base, kind):
    left, tie = strip_place(slot)
    centre = left + WIDTH / 2
    draw.box(ACTIV, left, base, left + WIDTH, base + STRIP)
    contact_ys = [SOURCE_Y] + GAP_Y + [DRAIN_Y]
    for y in contact_ys:
        draw.square(CONT, centre, base + y, CONTACT)

    # Source to the tie beside the strip
    draw.box(METAL1, min(tie, centre - PAD / 2), base + SOURCE_Y - 0.13,
             max(tie, centre + PAD / 2), base + SOURCE_Y + 0.13)

    # Short a dummy's every node to VSSA so that LVS drops it
    if kind is None:
        draw.box(METAL1, centre - PAD / 2, base + 0.02, centre + PAD / 2, base + STRIP - 0.02)
        return None

    # Middle nodes and drain to their tracks
    for y, net in zip(GAP_Y, MIDDLE[kind]):
        track = y + MIDDLE_OFFSET[kind]
        draw.box(METAL1, centre - PAD / 2, base + min(y - 0.13, track - 0.15),
                 centre + PAD / 2, base + max(y + 0.13, track + 0.15))
        draw.via1(centre, base + track)
    _, track = DRAIN[kind]
    draw.box(METAL1, centre - PAD / 2, base + DRAIN_Y - 0.13, centre + PAD / 2, base + track + 0.15)
    draw.via1(centre, base + track)
    return centre


def draw_pair_gates(draw, pair, base, dummy_side=None):
    """Draw the four gate bands of a pair, on VBN at both heads.

    At a row end the bands are cut between the strips, and the dummy's half is
    tied to the substrate tie beside it.
    """
    x = X0 + pair * PAIR
    left, right = x + STRIP_X[0] - HEAD, x + STRIP_X[1] + WIDTH + HEAD
    halves = [(left, right, None)]
    if dummy_side is not None:
        cut_left = x + STRIP_X[0] + WIDTH + 0.18
        cut_right = x + STRIP_X[1] - 0.18
        halves = [(left, cut_left, dummy_side == 0), (cut_right, right, dummy_side == 1)]
    for bottom, top in BANDS:
        for start, end, dummy in halves:
            draw.box(GATPOLY, start, base + bottom, end, base + top)
    for contact_y in BAND_CONTACT_Y:
        y = base + contact_y
        for head_x, tie, dummy in ((left + 0.15, x, halves[0][2]), (right - 0.15, x + PAIR, halves[-1][2])):
            draw.square(CONT, head_x, y, CONTACT)
            draw.box(METAL1, head_x - PAD / 2, y - 0.2, head_x + PAD / 2, y + 0.2)
            if dummy:
                draw.box(METAL1, min(head_x, tie), y - PAD / 2, max(head_x, tie), y + PAD / 2)
            else:
                draw.via1(head_x, y)


def draw_array(draw, tracks):
    """Draw the rows of strips with their ties. Returns the top of the array."""
    positions = {"R": [], "K": []}
    for row in range(ROWS):
        base = row * ROW_PITCH
        slots = row_plan(row)
        for slot, kind in enumerate(slots):
            centre = draw_strip(draw, slot, base, kind)
            if kind:
                positions[kind].append((centre, base + STRIP / 2))
        for pair in range(PAIRS):
            dummy_side = 0 if pair == 0 else 1 if pair == PAIRS - 1 else None
            draw_pair_gates(draw, pair, base, dummy_side)

        # Row tracks
        right = X0 + PAIRS * PAIR + 0.2
        for y in BAND_CONTACT_Y:
            tracks.append(("VBN", base + y, right))
        for kind in "RK":
            for y, net in zip(GAP_Y, MIDDLE[kind]):
                tracks.append((net, base + y + MIDDLE_OFFSET[kind], right))
            net, y = DRAIN[kind]
            tracks.append((net, base + y, right))

    # Ties between the pairs, joined by rails at both ends
    bottom, top = -1.0, (ROWS - 1) * ROW_PITCH + STRIP + 1.4
    last = X0 + PAIRS * PAIR
    for pair in range(PAIRS + 1):
        x = X0 + pair * PAIR
        draw.box(ACTIV, x - TIE_ACTIV / 2, bottom, x + TIE_ACTIV / 2, top)
        draw.box(PSD, x - TIE_ACTIV / 2 - 0.04, bottom - 0.04, x + TIE_ACTIV / 2 + 0.04, top + 0.04)
        y = bottom + 0.1 + CONTACT / 2
        while y + CONTACT / 2 <= top - 0.1:
            draw.square(CONT, x, y, CONTACT)
            y += TIE_PITCH_Y
        draw.box(METAL1, x - TIE_METAL / 2, bottom - 0.3 - RAIL, x + TIE_METAL / 2, top + 0.3 + RAIL)
    for y in (bottom - 0.3 - RAIL / 2, top + 0.3 + RAIL / 2):
        draw.box(METAL1, TRACK_LEFT, y - RAIL / 2, last + TIE_METAL / 2, y + RAIL / 2)
        draw.via1(BUS_X["VSSA"], y)
        draw.box(METAL2, BUS_X["VSSA"] - 0.2, y - 0.2, BUS_X["VSSA"] + 0.2, y + 0.2)
        draw.via2(BUS_X["VSSA"], y)

    # Centroids of the diode and the cascode mirror
    xs = [x for points in positions.values() for x, _ in points]
    ys = [y for points in positions.values() for _, y in points]
    centre = (sum(xs) / len(xs), sum(ys) / len(ys))
    for kind, name in (("R", "diode XMRA-D"), ("K", "mirror XMKA-D")):
        points = positions[kind]
        dx = sum(x for x, _ in points) / len(points) - centre[0]
        dy = sum(y for _, y in points) / len(points) - centre[1]
        print(f"{name}: {len(points)} strips, centroid offset ({dx + 0.0:.3f}, {dy + 0.0:.3f}) um")
    if len(positions["R"]) != DIODE_FINGERS:
        raise SystemExit(f"array holds {len(positions['R'])} diode strips, the schematic {DIODE_FINGERS}")
    return top + 0.3 + RAIL


def draw_loads(draw, tracks, x0, y0):
    """Draw the PMOS mirror and the cascode level diode over a band of Metal2 lines."""
    below = {net: y0 + 0.5 + k * TRACK_PITCH for k, net in enumerate(["VSSA", "VDDA", "cas_p", "VCAS"])}
    device_y = y0 + 3.5
    above = {"cas_p": device_y + 3.2, "VCAS": device_y + 3.8}
    reach = {}

    def connect(net, x, from_y, gate=False):
        line_y = above[net] if gate else below[net]
        low, high = min(from_y, line_y), max(from_y, line_y)
        draw.box(METAL1, x - PAD / 2, low - 0.15, x + PAD / 2, high + 0.15)
        draw.via1(x, line_y)
        key = (net, line_y)
        first, last = reach.get(key, (x, x))
        reach[key] = (min(first, x), max(last, x))

    def draw_well_tie(x):
        draw.box(ACTIV, x, device_y, x + TIE, device_y + 2.0)
        draw.contact_column(x + TIE / 2, device_y + 0.07, device_y + 1.93)
        connect("VDDA", x + TIE / 2, device_y + 1.9)

    # Substrate tie and the level diode XMC
    x = x0
    draw.box(ACTIV, x, device_y, x + TIE, device_y + 1.0)
    draw.box(PSD, x - 0.1, device_y - 0.1, x + TIE + 0.1, device_y + 1.1)
    draw.contact_column(x + TIE / 2, device_y + 0.07, device_y + 0.93)
    connect("VSSA", x + TIE / 2, device_y + 0.9)
    x += 1.5
    source_x, gate_x, drain_x, contact_y = draw_device(draw, x, device_y, 1.0, 10.0, 1)
    connect("VSSA", source_x, device_y + 0.9)
    connect("VCAS", drain_x, device_y + 0.9)
    connect("VCAS", gate_x, contact_y + 0.02, gate=True)
    x += 2 * DIFFUSION + 10.0

    # XMLD and XMLM in their own well, between n-well ties
    well_left = x + 1.5
    x = well_left + WELL_MARGIN
    draw_well_tie(x)
    x += TIE + 0.6
    for drain in ("cas_p", "VCAS"):
        source_x, gate_x, drain_x, contact_y = draw_device(draw, x, device_y, 2.0, 10.0, 1)
        draw.box(PSD, x - 0.3, device_y - 0.4, x + 2 * DIFFUSION + 10.0 + 0.3, device_y + 2.4)
        connect("VDDA", source_x, device_y + 1.9)
        connect(drain, drain_x, device_y + 1.9)
        connect("cas_p", gate_x, contact_y + 0.02, gate=True)
        x += 2 * DIFFUSION + 10.0 + 1.5
    draw_well_tie(x)
    draw.box(NWELL, well_left, device_y - 1.4, x + TIE + WELL_MARGIN, device_y + 3.4)

    for (net, line_y), (first, last) in reach.items():
        tracks.append((net, line_y, last + 0.2))
    return above["VCAS"] + 1.0


def draw_capacitor(draw, x0, y0):
    """Draw XCcas as two MIM halves, top plates to VCAS and the Metal5 plate to VSSA.

    The top plates leave the MIM on TopMetal1 to a spine at its left, which
    drops to a Metal4 line to the VCAS bus.
    """
    spine = (x0, x0 + 2.0)
    mim_left = x0 + 4.0
    mim_right = mim_left + CAP_WIDTH
    halves = [(y0, y0 + CAP_HALF), (y0 + CAP_HALF + CAP_GAP, y0 + 2 * CAP_HALF + CAP_GAP)]
    top = halves[-1][1]
    draw.box(METAL5, mim_left - 0.6, y0 - 0.6, mim_right + 0.6, top + 0.6)

    stubs = []
    for bottom, upper in halves:
        draw.box(MIM, mim_left, bottom, mim_right, upper)

        # Vmim array centred in the half, and the top plate over it
        count_x = int((CAP_WIDTH - 2 * VMIM_MARGIN + VMIM_PITCH - VMIM_SIZE) / VMIM_PITCH + 1e-9)
        count_y = int((CAP_HALF - 2 * VMIM_MARGIN + VMIM_PITCH - VMIM_SIZE) / VMIM_PITCH + 1e-9)
        first_x = mim_left + (CAP_WIDTH - (count_x - 1) * VMIM_PITCH) / 2
        first_y = bottom + (CAP_HALF - (count_y - 1) * VMIM_PITCH) / 2
        for i in range(count_x):
            for j in range(count_y):
                draw.square(VMIM, first_x + i * VMIM_PITCH, first_y + j * VMIM_PITCH, VMIM_SIZE)
        plate_left = first_x - VMIM_SIZE / 2 - 0.42
        draw.box(TOP_METAL1, plate_left, first_y - VMIM_SIZE / 2 - 0.42,
                 first_x + (count_x - 1) * VMIM_PITCH + VMIM_SIZE / 2 + 0.42,
                 first_y + (count_y - 1) * VMIM_PITCH + VMIM_SIZE / 2 + 0.42)
        middle = (bottom + upper) / 2
        draw.box(TOP_METAL1, spine[0], middle - 1.0, plate_left + 0.5, middle + 1.0)
        stubs.append(middle)
    draw.box(TOP_METAL1, spine[0], stubs[0] - 1.0, spine[1], stubs[1] + 1.0)

    # Spine down to Metal4 through a Metal5 island
    island_y = (stubs[0] + stubs[1]) / 2
    centre = (spine[0] + spine[1]) / 2
    draw.box(METAL5, spine[0], island_y - 1.0, spine[1], island_y + 1.0)
    draw.square(TOP_VIA1, centre, island_y, 0.42)
    vcas_y = island_y - 0.6
    for x in (centre - 0.5, centre + 0.5):
        draw.square(VIA4, x, vcas_y, 0.19)
    draw.box(METAL4, BUS_X["VCAS"] - 0.2, vcas_y - 0.15, centre + 0.75, vcas_y + 0.15)
    draw.square(VIA3, BUS_X["VCAS"], vcas_y, 0.19)

    # Metal5 plate to VSSA
    vssa_y = y0 + 1.0
    for k in range(4):
        draw.square(VIA4, mim_left + 1.0 + k * 0.6, vssa_y, 0.19)
    draw.box(METAL4, BUS_X["VSSA"] - 0.2, vssa_y - 0.15, mim_left + 3.0, vssa_y + 0.15)
    draw.square(VIA3, BUS_X["VSSA"], vssa_y, 0.19)
    return top + 0.6


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("reference")
    draw = Drawing(cell)
    tracks = []

    # Diode and cascode mirror strips
    top = draw_array(draw, tracks)
    print(f"strip array: {ROWS} rows of {PAIRS} pairs, {PAIRS * PAIR:.2f} x {top:.2f} um")

    # Loads and level diode, then the capacitor
    top = draw_loads(draw, tracks, X0, top + 1.5)
    top = draw_capacitor(draw, X0, top + 2.0)
    cell_top = top + 1.0

    # Tracks to the buses, and the port labels
    for net, y, right in tracks:
        draw.box(METAL2, TRACK_LEFT, y - TRACK / 2, right, y + TRACK / 2)
        draw.via2(BUS_X[net], y)
    draw_buses(draw, BUS_X, PORTS, -2.0, cell_top)

    # Thick oxide over the whole cell
    box = cell.dbbox()
    draw.box(THICK_OXIDE, box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)
    box = cell.dbbox()
    print(f"cell reference: {box.width():.2f} x {box.height():.2f} um")

    write_gds(layout, path, "layout/reference.py")


def main():
    parser = argparse.ArgumentParser(description="Draw the column's reference diode, cascode level and VCAS capacitor.")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "reference.gds")
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
