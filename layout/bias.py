#!/usr/bin/env python3
"""Bank bias layout"""

import argparse
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SG13G2 layers
from sg13g2 import (write_gds, ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, METAL3_PIN, METAL3_LABEL,
                     NWELL, THICK_OXIDE)

# Drawn sizes in um
CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA = 0.19
PAD = 0.26
TRACK = 0.3
TRACK_PITCH = 0.6
BUS = 0.3
BUS_PITCH = 0.7
ENDCAP = 0.18
BAR = 0.4
DIFFUSION = 0.5
TIE = 0.36
TIE_GAP = 0.6
WELL_MARGIN = 0.62

# Island of two fingers, source at both ends, with a tie column on either side
FINGERS = 2
GATE_LENGTH = 10.0

# Gap between rows: gate track first, the others above it
FIRST_TRACK = 1.0
ROW_CLEARANCE = 0.65
EDGE_CLEARANCE = 0.35

# Filter resistor, six strips of 0.15 x 200 um side by side
FILTER_WIDTH = 0.15
FILTER_LENGTH = 200.0
FILTER_PITCH = 0.8
FILTER_HEAD = 0.3

# Left-edge buses, labelled at the top
# SETTLE swings the full supply when the bypass opens, so its bus sits at the
# far side from PGATE and ends above the switches that it drives: run beside
# PGATE over the cell's height it coupled 43 fF, which moved the filtered line
# by 1.4 mV and every DAC current by 0.2 % (doc/design_notes.md).
BUSES = ["SETTLE", "VSSA", "VDDA", "IBIAS", "pdiode", "PGATE"]
PORTS = {"IBIAS", "PGATE", "SETTLE", "VDDA", "VSSA"}
BUS_X = {name: 0.5 + BUS_PITCH * k for k, name in enumerate(BUSES)}
TRACK_LEFT = 0.2
BLOCK_X = 6.0


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.cell.shapes(self.layers[layer])

    def box(self, layer, left, bottom, right, top):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.shapes(layer).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def contact_column(self, x, bottom, top):
        """Fill a column of contacts between bottom and top, centred."""
        count = int((top - bottom - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        first = (bottom + top) / 2 - (count - 1) * CONTACT_PITCH / 2
        ys = [first + k * CONTACT_PITCH for k in range(count)]
        for y in ys:
            self.square(CONT, x, y, CONTACT)
        return ys[0] - CONTACT / 2, ys[-1] + CONTACT / 2

    def strap(self, x, y_from, y_to):
        """Draw a Metal1 strap that ends a via's endcap past y_to."""
        low, high = min(y_from, y_to), max(y_from, y_to)
        self.box(METAL1, x - PAD / 2, low - 0.15, x + PAD / 2, high + 0.15)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)


class Tracks:
    """Metal2 tracks by net, joined to the left-edge buses by the caller."""

    def __init__(self, buses=None):
        self.lines = []
        self.buses = buses or BUS_X

    def add(self, net, y, left, right):
        self.lines.append([net, y, left, right])

    def of(self, net):
        return [line for line in self.lines if line[0] == net]

    def draw(self, draw):
        for net, y, left, right in self.lines:
            if net in self.buses:
                left = min(left, TRACK_LEFT)
                draw.via2(self.buses[net], y)
            draw.box(METAL2, left, y - TRACK / 2, right, y + TRACK / 2)


def gap_nets(rows, index, extra):
    """Nets of the tracks in the gap below row index, gate of the row below first."""
    nets = []
    if index > 0:
        below = rows[index - 1]
        nets.append(below[0]["gate"])
        nets += [island["drain"] for island in below]
    if index < len(rows):
        nets += [island["source"] for island in rows[index]]
    nets += extra.get(index, [])
    return list(dict.fromkeys(nets))


def island_length(fingers):
    return fingers * GATE_LENGTH + (fingers + 1) * DIFFUSION


def island_pitch(fingers):
    """Island and the tie column beside it, with their gaps."""
    return island_length(fingers) + 2 * TIE_GAP + TIE


def draw_buses(draw, bus_x, ports, bottom, top, tops=None):
    """Draw the left-edge Metal3 buses, each to top (or its own in tops), and label the ports at their tops."""
    for net, x in bus_x.items():
        bus_top = (tops or {}).get(net, top)
        draw.box(METAL3, x - BUS / 2, bottom, x + BUS / 2, bus_top)
        if net in ports:
            draw.box(METAL3_PIN, x - BUS / 2, bus_top - 0.6, x + BUS / 2, bus_top)
            draw.label(METAL3_LABEL, net, x, bus_top - 0.3)


def draw_island(draw, x, y, width, island, tracks_above, tracks_below, p_type, fingers=FINGERS):
    """Draw one island of fingers (two unless told) with its straps, gate bar and vias."""
    length = island_length(fingers)
    draw.box(ACTIV, x, y, x + length, y + width)
    if p_type:
        draw.box(PSD, x - 0.3, y - 0.4, x + length + 0.3, y + width + BAR + 0.3)

    # Source and drain columns, strapped to their tracks
    for column in range(fingers + 1):
        centre = x + DIFFUSION / 2 + column * (GATE_LENGTH + DIFFUSION)
        low, high = draw.contact_column(centre, y + 0.07, y + width - 0.07)
        if column % 2:
            track = tracks_above[island["drain"]]
            draw.strap(centre, low + 0.1, track)
        else:
            track = tracks_below[island["source"]]
            draw.strap(centre, high - 0.1, track)
        draw.via1(centre, track)

    # Gates joined by a bar above the island, contacted on every finger
    bar_bottom = y + width + ENDCAP
    first = x + DIFFUSION
    last = x + length - DIFFUSION
    draw.box(GATPOLY, first, bar_bottom, last, bar_bottom + BAR)
    gate_track = tracks_above[island["gate"]]
    for finger in range(fingers):
        left = first + finger * (GATE_LENGTH + DIFFUSION)
        draw.box(GATPOLY, left, y - ENDCAP, left + GATE_LENGTH, bar_bottom)
        centre = left + GATE_LENGTH / 2
        contact_y = bar_bottom + BAR / 2
        draw.square(CONT, centre, contact_y, CONTACT)
        draw.strap(centre, contact_y + 0.02, gate_track)
        draw.via1(centre, gate_track)


def draw_block(draw, tracks, x0, y0, columns, width, rows, p_type, extra=None, right=None, fingers=FINGERS):
    """Draw rows of islands between tie columns, bottom row first.

    Returns the top of the block and the track heights by gap and net.
    """
    extra = extra or {}
    pitch = island_pitch(fingers)
    block_right = x0 + columns * pitch + TIE
    tie_net = "VDDA" if p_type else "VSSA"

    # Place the gaps and rows
    gap_tracks = []
    row_bottoms = []
    y = y0
    for index in range(len(rows) + 1):
        nets = gap_nets(rows, index, extra)
        start = y + (FIRST_TRACK if index > 0 else EDGE_CLEARANCE)
        heights = {net: start + k * TRACK_PITCH for k, net in enumerate(nets)}
        gap_tracks.append(heights)
        y = start + (len(nets) - 1) * TRACK_PITCH
        if index < len(rows):
            y += ROW_CLEARANCE
            row_bottoms.append(y)
            y += width
    top = y + EDGE_CLEARANCE

    # Draw the tracks
    for heights in gap_tracks:
        for net, track_y in heights.items():
            reach = (right or {}).get(net, block_right + 0.2)
            tracks.add(net, track_y, x0 - 0.2, reach)

    # Draw the islands
    for index, row in enumerate(rows):
        for column, island in enumerate(row):
            x = x0 + TIE + TIE_GAP + column * pitch
            draw_island(draw, x, row_bottoms[index], width, island,
                        gap_tracks[index + 1], gap_tracks[index], p_type, fingers)

    # Tie columns over the whole height, joined to every track of their net
    for column in range(columns + 1):
        left = x0 + column * pitch
        centre = left + TIE / 2
        draw.box(ACTIV, left, y0 + 0.1, left + TIE, top - 0.1)
        if not p_type:
            draw.box(PSD, left - 0.1, y0, left + TIE + 0.1, top)
        y = y0 + 0.3
        while y <= top - 0.3:
            draw.square(CONT, centre, y, CONTACT)
            y += 1.0
        draw.box(METAL1, centre - PAD / 2, y0 + 0.15, centre + PAD / 2, top - 0.15)
        for heights in gap_tracks:
            if tie_net in heights:
                draw.via1(centre, heights[tie_net])
    return top, gap_tracks, block_right


def stack_rows():
    """Rows of the input and feed stacks, stage F at the bottom."""
    stages = "ABCDEF"
    rows = []
    for k in reversed(range(len(stages))):
        stage = stages[k].lower()
        first = {"1": "IBIAS", "2": "pdiode"}
        nets = {}
        for stack in "12":
            drain = first[stack] if k == 0 else f"mn{stack}{stages[k - 1].lower()}"
            source = "VSSA" if k == len(stages) - 1 else f"mn{stack}{stage}"
            nets[stack] = {"drain": drain, "source": source, "gate": "IBIAS", "device": f"XMN{stack}{stages[k]}"}

        # The input stack sits between feed islands, so both centroids fall on the row centre
        rows.append([nets[stack] for stack in "212212"])
    return rows


def mirror_rows():
    """Rows of the PMOS mirror diode, stage A (on VDDA) at the bottom."""
    stages = "ABCDEFGH"
    rows = []
    for k, name in enumerate(stages):
        source = "VDDA" if k == 0 else f"mp1{stages[k - 1].lower()}"
        drain = "pdiode" if k == len(stages) - 1 else f"mp1{name.lower()}"
        island = {"drain": drain, "source": source, "gate": "pdiode", "device": f"XMP1{name}"}
        rows.append([island] * 4)
    return rows


def capacitor_rows(columns, fingers):
    island = {"drain": "VDDA", "source": "VDDA", "gate": "PGATE", "device": "XMCF"}
    count = fingers // FINGERS
    rows = []
    while count > 0:
        rows.append([island] * min(columns, count))
        count -= columns
    return rows


def draw_device(draw, x, y, width, length, gate_side):
    """Draw one single-finger device. Returns the source, gate and drain contact x and the gate contact y."""
    draw.box(ACTIV, x, y, x + 2 * DIFFUSION + length, y + width)
    source_x = x + DIFFUSION / 2
    drain_x = x + 1.5 * DIFFUSION + length
    gate_x = x + DIFFUSION + length / 2
    for centre in (source_x, drain_x):
        draw.contact_column(centre, y + 0.07, y + width - 0.07)
    if gate_side > 0:
        contact_y = y + width + 0.35
        draw.box(GATPOLY, x + DIFFUSION, y - ENDCAP, x + DIFFUSION + length, contact_y + 0.15)
    else:
        contact_y = y - 0.35
        draw.box(GATPOLY, x + DIFFUSION, contact_y - 0.15, x + DIFFUSION + length, y + width + ENDCAP)
    draw.square(CONT, gate_x, contact_y, CONTACT)
    return source_x, gate_x, drain_x, contact_y


def draw_switches(draw, tracks, x0, y0):
    """Draw the filter bypass and its inverter over a band of Metal2 lines."""
    lines = {net: y0 + 0.5 + k * TRACK_PITCH for k, net in enumerate(["VSSA", "VDDA", "PGATE", "pdiode", "settle_n"])}
    device_y = y0 + 4.0
    settle_y = device_y + 2.2
    reach = {}

    def connect(net, x, from_y):
        line_y = settle_y if net == "SETTLE" else lines[net]
        draw.strap(x, from_y, line_y)
        draw.via1(x, line_y)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

    # NMOS side: substrate tie, XMIN and XMBN
    x = x0
    draw.box(ACTIV, x, device_y, x + TIE, device_y + 1.0)
    draw.box(PSD, x - 0.1, device_y - 0.1, x + TIE + 0.1, device_y + 1.1)
    draw.contact_column(x + TIE / 2, device_y + 0.07, device_y + 0.93)
    connect("VSSA", x + TIE / 2, device_y + 0.9)
    devices = [
        ("XMIN", 0.5, "VSSA", "SETTLE", "settle_n", 1, False),
        ("XMBN", 1.0, "PGATE", "SETTLE", "pdiode", 1, False),
    ]
    x += 1.5
    placed = []
    for name, width, source, gate, drain, side, p_type in devices:
        placed.append((x, width, source, gate, drain, side, p_type))
        x += 2 * DIFFUSION + 0.5 + 1.5

    # PMOS side in its own well: XMIP, XMBP and an n-well tie
    well_left = x + 0.6
    x = well_left + WELL_MARGIN + 0.4
    devices = [
        ("XMIP", 1.0, "VDDA", "SETTLE", "settle_n", 1, True),
        ("XMBP", 1.0, "PGATE", "settle_n", "pdiode", -1, True),
    ]
    for name, width, source, gate, drain, side, p_type in devices:
        placed.append((x, width, source, gate, drain, side, p_type))
        x += 2 * DIFFUSION + 0.5 + 1.5
    tie_x = x
    draw.box(ACTIV, tie_x, device_y, tie_x + TIE, device_y + 1.0)
    draw.contact_column(tie_x + TIE / 2, device_y + 0.07, device_y + 0.93)
    connect("VDDA", tie_x + TIE / 2, device_y + 0.9)
    well_right = tie_x + TIE + WELL_MARGIN
    draw.box(NWELL, well_left, device_y - 1.4, well_right, device_y + 2.4)

    # Draw each device and strap its terminals to the lines
    for x, width, source, gate, drain, side, p_type in placed:
        source_x, gate_x, drain_x, contact_y = draw_device(draw, x, device_y, width, 0.5, side)
        if p_type:
            draw.box(PSD, x - 0.3, device_y - 0.9, x + 2 * DIFFUSION + 0.5 + 0.3, device_y + width + 0.4)
        connect(source, source_x, device_y + width - 0.1)
        connect(drain, drain_x, device_y + width - 0.1)
        connect(gate, gate_x, contact_y + (0.02 if side > 0 else -0.02))

    # Lines to the buses
    for net, (low, high) in reach.items():
        line_y = settle_y if net == "SETTLE" else lines[net]
        tracks.add(net, line_y, low - 0.2, high + 0.2)
    return settle_y + 1.0


def draw_filter(draw, tracks, x0, top_track, wire_y, well_top_tracks, vssa_track):
    """Draw the six filter strips under one gate sheet on VDDA, XMFA on the left.

    XMFA starts at pdiode at the top, the strips are chained in a serpentine,
    and XMFF ends at PGATE at the top too.
    """
    bottom = top_track - 0.75 - FILTER_LENGTH - 0.1 - FILTER_HEAD / 2
    channel_top = bottom + FILTER_LENGTH
    xs = [x0 + k * FILTER_PITCH for k in range(6)]

    # Strips with widened heads for the contacts
    heads = {}
    for k, x in enumerate(xs):
        centre = x + FILTER_WIDTH / 2
        draw.box(ACTIV, x, bottom - 0.1, x + FILTER_WIDTH, channel_top + 0.1)
        for end, head_y in (("bottom", bottom - 0.1 - FILTER_HEAD / 2), ("top", channel_top + 0.1 + FILTER_HEAD / 2)):
            draw.square(ACTIV, centre, head_y, FILTER_HEAD)
            draw.square(CONT, centre, head_y, CONTACT)
            heads[k, end] = (centre, head_y)

    # Gate sheet over all strips, contacted along its right edge
    contact_x = xs[-1] + FILTER_WIDTH + 0.3
    draw.box(GATPOLY, xs[0] - 0.3, bottom, contact_x + 0.15, channel_top)
    y = bottom + 0.5
    while y < channel_top - 0.4:
        draw.square(CONT, contact_x, y, CONTACT)
        y += 2.0
    draw.box(METAL1, contact_x - PAD / 2, bottom + 0.3, contact_x + PAD / 2, channel_top - 0.3)
    for track_y in well_top_tracks:
        if bottom + 0.5 < track_y < channel_top - 0.5:
            draw.via1(contact_x, track_y)

    # Serpentine links, alternating bottom and top
    for k in range(5):
        end = "bottom" if k % 2 == 0 else "top"
        (x_a, y_a), (x_b, _) = heads[k, end], heads[k + 1, end]
        draw.box(METAL1, x_a - PAD / 2, y_a - PAD / 2, x_b + PAD / 2, y_a + PAD / 2)

    # XMFA to the pdiode wire, XMFF to the top PGATE track
    x, y = heads[0, "top"]
    draw.strap(x, y, wire_y)
    draw.via1(x, wire_y)
    tracks.add("pdiode", wire_y, TRACK_LEFT, x + 0.2)
    x, y = heads[5, "top"]
    draw.strap(x, y, top_track)
    draw.via1(x, top_track)

    # Substrate tie to the left of the strips, down to the VSSA track
    tie_x = x0 - 1.2
    draw.box(ACTIV, tie_x - TIE / 2, bottom - 0.5, tie_x + TIE / 2, channel_top + 0.5)
    draw.box(PSD, tie_x - TIE / 2 - 0.1, bottom - 0.6, tie_x + TIE / 2 + 0.1, channel_top + 0.6)
    y = bottom - 0.3
    while y <= channel_top + 0.3:
        draw.square(CONT, tie_x, y, CONTACT)
        y += 1.0
    draw.box(METAL1, tie_x - PAD / 2, min(vssa_track, bottom - 0.4) - 0.15, tie_x + PAD / 2, channel_top + 0.4)
    draw.via1(tie_x, vssa_track)
    return contact_x + 0.15


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("bias")
    draw = Drawing(cell)
    tracks = Tracks()

    # Bypass switches at the bottom
    y = draw_switches(draw, tracks, BLOCK_X + 1.0, 0.0)
    settle_top = y
    print(f"switches: top at {y:.2f} um")

    # Input and feed stacks, side by side in every row
    y += 2.0
    rows = stack_rows()
    top, _, right = draw_block(draw, tracks, BLOCK_X, y, 6, 9.0, rows, p_type=False)
    print(f"input and feed stacks: 6 rows of 6 islands, {right - BLOCK_X:.2f} x {top - y:.2f} um")

    # PMOS mirror diode and the filter capacitor share one n-well
    y = top + 2.0
    well_bottom = y
    rows = mirror_rows()
    top, _, mirror_right = draw_block(draw, tracks, BLOCK_X, y, 4, 10.0, rows, p_type=True)
    print(f"mirror diode: 8 rows of 4 islands, {mirror_right - BLOCK_X:.2f} x {top - y:.2f} um")
    well_middle = top

    y = top + 1.0
    rows = capacitor_rows(7, 230)
    cap_right = BLOCK_X + 7 * island_pitch(FINGERS) + TIE
    filter_tie = cap_right + WELL_MARGIN + 1.2
    filter_x = filter_tie + 1.2
    contact_x = filter_x + 5 * FILTER_PITCH + FILTER_WIDTH + 0.3
    reach = {"VDDA": contact_x + 0.25, "PGATE": contact_x + 0.25, "VSSA": filter_tie + 0.25}
    top, gaps, _ = draw_block(draw, tracks, BLOCK_X, y, 7, 10.0, rows, p_type=True,
                              extra={0: ["VSSA"]}, right=reach)
    print(f"filter capacitor: {len(rows)} rows of up to 7 islands, {cap_right - BLOCK_X:.2f} x {top - y:.2f} um")
    draw.box(NWELL, BLOCK_X - WELL_MARGIN, well_bottom - WELL_MARGIN, mirror_right + WELL_MARGIN, well_middle + 0.5)
    draw.box(NWELL, BLOCK_X - WELL_MARGIN, well_middle, cap_right + WELL_MARGIN, top + WELL_MARGIN)

    # Filter resistor beside the capacitor
    vdda_tracks = [heights["VDDA"] for heights in gaps if "VDDA" in heights]
    wire_y = top + 0.6
    filter_right = draw_filter(draw, tracks, filter_x, gaps[-1]["PGATE"], wire_y, vdda_tracks, gaps[0]["VSSA"])
    cell_top = wire_y + 1.0

    # Tracks, buses and port labels
    tracks.draw(draw)
    draw_buses(draw, BUS_X, PORTS, 0.0, cell_top, tops={"SETTLE": settle_top})

    # Thick oxide over the whole cell
    draw.box(THICK_OXIDE, -0.5, -0.5, filter_right + 1.0, cell_top + 0.5)

    box = cell.dbbox()
    print(f"cell bias: {box.width():.2f} x {box.height():.2f} um")

    write_gds(layout, path, "layout/bias.py")


def main():
    parser = argparse.ArgumentParser(description="Draw the bank bias.")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "bias.gds")
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
