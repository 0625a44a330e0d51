#!/usr/bin/env python3
"""Tables of the corner crossings from the runs' values.csv files."""

import argparse
import csv
import pathlib
import sys
from collections import defaultdict


def read_runs(folders):
    """Return {row: {corner: value}} and the units, later runs replacing earlier ones."""
    values = defaultdict(dict)
    units = {}
    for folder in folders:
        path = folder / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"no values in {path}")
        print(f"reading {path}", file=sys.stderr)
        with path.open() as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values[record["row"]][corner] = record["value"]
                units[record["row"]] = record["unit"]
    return values, units


def table(values, units, rows, corners):
    """Return one markdown table, rows down and corners across; a missing figure reads 'no value'."""
    lines = ["| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        cells = [values[row].get(corner) or "no value" for corner in corners]
        lines.append(f"| {row} | {units.get(row, '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="run folders of signoff sim --out, oldest first")
    parser.add_argument("--rows", required=True, help="comma list of rows")
    parser.add_argument("--corners", required=True, help="comma list of corners")
    args = parser.parse_args()

    values, units = read_runs(args.folders)
    print(table(values, units, args.rows.split(","), args.corners.split(",")))


if __name__ == "__main__":
    main()
