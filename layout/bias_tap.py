#!/usr/bin/env python3
"""Column current tap layout: the OTA and buffer sinks and the reference feed.

The two NMOS sinks share every row of one block, so both see the same
gradient from IBIAS; the eight-stage PMOS feed sits above them in its own
well. Every device keeps the schematic's finger: 2 x 9 um for the sinks,
one 10.16 um finger for the feed, so its 0.254 ratio to the bias's 10 um
diode fingers holds in width per finger as well as in total.
"""

import argparse
import pathlib

import klayout.db as db

from sg13g2 import write_gds

from bias import BUS_PITCH, NWELL, THICK_OXIDE, WELL_MARGIN, Drawing, Tracks, draw_block, draw_buses

ROOT = pathlib.Path(__file__).resolve().parent.parent

BUSES = ["VSSA", "VDDA", "IBIAS", "PGATE", "IBOTA", "IBBUF", "IFEED"]
PORTS = set(BUSES)
BUS_X = {name: 0.5 + BUS_PITCH * k for k, name in enumerate(BUSES)}
BLOCK_X = 6.0


def sink_rows():
    """Rows of the OTA (3) and buffer (4) sinks, stage F on VSSA at the bottom."""
    stages = "ABCDEF"
    first = {"3": "IBOTA", "4": "IBBUF"}
    rows = []
    for k in reversed(range(len(stages))):
        row = []
        for stack in "34":
            drain = first[stack] if k == 0 else f"mn{stack}{stages[k - 1].lower()}"
            source = "VSSA" if k == len(stages) - 1 else f"mn{stack}{stages[k].lower()}"
            row.append({"drain": drain, "source": source, "gate": "IBIAS", "device": f"XMN{stack}{stages[k]}"})
        rows.append(row)
    return rows


def feed_rows():
    """Rows of the reference feed, stage A on VDDA at the bottom."""
    stages = "ABCDEFGH"
    rows = []
    for k, name in enumerate(stages):
        source = "VDDA" if k == 0 else f"mp2{stages[k - 1].lower()}"
        drain = "IFEED" if k == len(stages) - 1 else f"mp2{name.lower()}"
        rows.append([{"drain": drain, "source": source, "gate": "PGATE", "device": f"XMP2{name}"}])
    return rows


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("bias_tap")
    draw = Drawing(cell)
    tracks = Tracks(BUS_X)

    # NMOS sinks: 9 um fingers, two a device, one island a device
    top, _, sink_right = draw_block(draw, tracks, BLOCK_X, 0.0, 2, 9.0, sink_rows(), p_type=False)
    print(f"sinks XMN3/XMN4: 6 rows of 2 islands, {sink_right - BLOCK_X:.2f} x {top:.2f} um")

    # PMOS feed: one 10.16 um finger a device, in its own well
    y = top + 2.0
    bottom = y
    top, _, feed_right = draw_block(draw, tracks, BLOCK_X, y, 1, 10.16, feed_rows(), p_type=True, fingers=1)
    print(f"feed XMP2: 8 rows of 1 finger, {feed_right - BLOCK_X:.2f} x {top - bottom:.2f} um")
    draw.box(NWELL, BLOCK_X - WELL_MARGIN, bottom - WELL_MARGIN, feed_right + WELL_MARGIN, top + WELL_MARGIN)
    cell_top = top + WELL_MARGIN + 1.0

    # Tracks, buses and port labels
    tracks.draw(draw)
    draw_buses(draw, BUS_X, PORTS, 0.0, cell_top)

    # Thick oxide over the whole cell
    right = max(sink_right, feed_right) + WELL_MARGIN
    draw.box(THICK_OXIDE, -0.5, -0.5, right + 1.0, cell_top + 0.5)

    box = cell.dbbox()
    print(f"cell bias_tap: {box.width():.2f} x {box.height():.2f} um")

    write_gds(layout, path, "layout/bias_tap.py")


def main():
    parser = argparse.ArgumentParser(description="Draw the column's current tap.")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "layout" / "bias_tap.gds")
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
