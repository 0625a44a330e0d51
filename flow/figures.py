"""Figures of a calibration logic flow run."""

import argparse
import json
import math
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGNS = ("enkor_cal", "enkor_bank_cal")
CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

# Violation counts of the flow's final report
FINAL_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


def number(text, what):
    """Return a finite float, or raise ValueError naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return value


def count_drc(text):
    """Return the number of markers in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ValueError(f"unexpected line in the DRC report: {line!r}")
    return count


def route_metrics(text, drc_markers):
    """Return the antenna count from the route metrics, checked against the DRC report."""
    metrics = json.loads(text)
    try:
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except KeyError as error:
        raise ValueError(f"route metrics lack {error}") from None
    if drc != drc_markers:
        raise ValueError(f"route metrics count {drc} DRC errors, the report {drc_markers}")
    if not isinstance(antenna, int) or antenna < 0:
        raise ValueError(f"antenna count is {antenna!r}")
    return antenna


def final_counts(text):
    """Return the violation counts of the final report, by name."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(.+) violation count (\S+)", line.strip())
        if match and match.group(1) in FINAL_COUNTS:
            if match.group(1) in counts:
                raise ValueError(f"{match.group(1)} violation count is reported twice")
            value = number(match.group(2), f"{match.group(1)} violation count")
            if value < 0 or value != int(value):
                raise ValueError(f"{match.group(1)} violation count is {value}")
            counts[match.group(1)] = int(value)
    missing = [name for name in FINAL_COUNTS if name not in counts]
    if missing:
        raise ValueError(f"final report lacks the {', '.join(missing)} violation counts")
    return counts


def power_w(text, corner=POWER_CORNER):
    """Return the total power of one corner of the final report, in W."""
    lines = text.splitlines()
    try:
        start = lines.index(f"Corner: {corner}")
    except ValueError:
        raise ValueError(f"final report has no power at the {corner} corner") from None
    for line in lines[start + 1 :]:
        if line.startswith("Corner:"):
            break
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ValueError(f"short power total line: {line!r}")
            return number(fields[4], f"total power at {corner}")
    raise ValueError(f"no power total at the {corner} corner")


def slacks(text):
    """Return the worst setup and hold slack of one timing log, in ns."""
    if "check_setup clean" not in text.splitlines():
        raise ValueError("timing log lacks a clean check_setup")
    warning = next((line for line in text.splitlines() if re.match(r"(Warning|Error)\b", line)), None)
    if warning:
        raise ValueError(f"timing log has {warning!r}")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if match:
            if match.group(1) in found:
                raise ValueError(f"worst {match.group(1)} slack is reported twice")
            found[match.group(1)] = number(match.group(2), f"worst {match.group(1)} slack")
    if set(found) != {"max", "min"}:
        raise ValueError("timing log lacks a worst setup or hold slack")
    return found["max"], found["min"]


def collect(work, design=DESIGNS[0]):
    """Return the figures of the run of design under work, and a breakdown for the log."""
    if design not in DESIGNS:
        raise ValueError(f"no flow for {design!r}")
    work = pathlib.Path(work)
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"

    # Sum the DRC markers of 5_route_drc.rpt, the antenna nets of the route
    # metrics, and the slew, fanout, capacitance, setup and hold counts of
    # 6_finish.rpt
    drc = count_drc((reports / "5_route_drc.rpt").read_text())
    antenna = route_metrics((logs / "5_2_route.json").read_text(), drc)
    final_text = (reports / "6_finish.rpt").read_text()
    final = final_counts(final_text)
    counts = {"drc": drc, "antenna": antenna, **final}

    # Take the worst slack of both corners
    corners = {corner: slacks((work / f"timing_{corner}.log").read_text()) for corner in CORNERS}
    figures = {
        "violations": sum(counts.values()),
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
        "power_mw": power_w(final_text) * 1e3,
    }
    return figures, counts, corners


def main():
    parser = argparse.ArgumentParser(description="Print the figures of a flow run.")
    parser.add_argument("work", nargs="?", type=pathlib.Path, help="work folder, build/flow/DESIGN by default")
    parser.add_argument("--design", choices=DESIGNS, default=DESIGNS[0])
    args = parser.parse_args()
    work = args.work or pathlib.Path("build/flow") / args.design
    try:
        figures, counts, corners = collect(work, args.design)
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
    print("figures: " + ", ".join(f"{name} {count}" for name, count in counts.items()), file=sys.stderr)
    for corner, (setup, hold) in corners.items():
        print(f"figures: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
