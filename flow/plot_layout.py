#!/usr/bin/env python3
"""Routed calibration logic layout picture"""

import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.plot_layout import draw  # noqa: E402

# Metal layers shown, the power grid's top metals hollow
SHOWN = {
    (8, 0): "solid",
    (10, 0): "solid",
    (30, 0): "solid",
    (50, 0): "solid",
    (67, 0): "solid",
    (126, 0): "hollow",
    (134, 0): "hollow",
}
WIDTH = 600


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a routed calibration logic layout.")
    parser.add_argument("--design", choices=("enkor_cal", "enkor_bank_cal"), default="enkor_cal")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        parser.error(f"{args.gds} does not exist; run sh flow/run_flow.sh {args.design} first")

    # Check that the GDS holds the routed design
    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.top_cell()
    if top is None or top.name != args.design:
        parser.error(f"{args.gds} has no top cell {args.design}")
    if layout.find_layer(10, 0) is None or top.bbox().empty():
        parser.error(f"{args.gds} holds no routing")

    draw(args.gds, args.png, SHOWN, WIDTH, 1.0, False, "flow/plot_layout.py")


if __name__ == "__main__":
    main()
