#!/usr/bin/env python3
"""Tables of the bank's calibration on transistors beside the bank model's codes."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.bank_model import COLUMNS, PEDESTALS  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")

# Pedestal of each column in uA, the bank model's spread, which
# bench/bank_calibration.sp repeats
PEDESTALS_UA = tuple(pedestal * 1e6 for pedestal in PEDESTALS)


def figures(path):
    """Return every 'name = number' line of a log; a missing log raises."""
    if not path.is_file():
        raise SystemExit(f"no log at {path}")
    print(f"reading {path}", file=sys.stderr)
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def cell(values, name, digits):
    """Format a figure, or say plainly that the run gave none."""
    if name not in values:
        return "no value"
    return f"{values[name]:.{digits}f}" if digits else f"{values[name]:.0f}"


def corner_table(transistor, model):
    lines = ["| Column | Pedestal (uA) | Code | Model's code | Residual (nA) | Signal (nA) | cal_range |",
             "|---|---|---|---|---|---|---|"]
    for column in range(COLUMNS):
        lines.append(f"| {column} | {PEDESTALS_UA[column]:.3f} | {cell(transistor, f'code_{column}', 0)} "
                     f"| {cell(model, f'code_{column}', 0)} | {cell(transistor, f'residual_na_{column}', 2)} "
                     f"| {cell(transistor, f'signal_na_{column}', 4)} | {cell(transistor, f'cal_range_{column}', 0)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("calibration", type=pathlib.Path, help="signoff sim --out folder of the bank's calibration")
    parser.add_argument("model", type=pathlib.Path, help="signoff sim --out folder of the bank model")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma list of corners")
    parser.add_argument("--commit", required=True, help="commit that the runs started from")
    parser.add_argument("--date", required=True, help="day that the runs started")
    args = parser.parse_args()

    print(f"Run started on {args.date} at commit {args.commit}: the bank's schematic with its extracted DAC arrays, "
          "and the bank model's codes at the same corner.\n")
    for corner in args.corners.split(","):
        transistor = figures(args.calibration / "spec" / "bank_calibration" / corner / "run.log")
        model = figures(args.model / "spec" / "bank_model" / corner / "command.log")
        differ = sum(1 for column in range(COLUMNS)
                     if f"code_{column}" in transistor and transistor.get(f"code_{column}") != model.get(f"code_{column}"))
        print(f"### {corner}\n")
        print(f"cal_done {cell(transistor, 'cal_done', 0)}, worst residual {cell(transistor, 'residual_na', 2)} nA, "
              f"highest column voltage {cell(transistor, 'col_max_v', 3)} V, "
              f"{differ} of {COLUMNS} codes apart from the model's.\n")
        print(corner_table(transistor, model) + "\n")


if __name__ == "__main__":
    main()
