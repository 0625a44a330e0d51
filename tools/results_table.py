#!/usr/bin/env python3
"""Results tables of the README and the datasheet, typed out from a signoff run."""

import argparse
import csv
import json
import pathlib
import re
import sys

# Where a row's figure comes from, by the bench that prints it
SOURCE = {
    "calibration": "extracted cells",
    "noise": "extracted cells, estimate from .noise",
    "dac_step": "extracted cells",
    "dac_settle": "extracted cells",
    "power": "extracted cells",
    "gain": "extracted cells",
    "drift": "extracted cells",
    "stability": "extracted cells",
    "swing": "extracted integrator",
    "reset": "extracted integrator",
    "comparator": "extracted comparator",
    "comparator_offset": "extracted comparator",
    "level_shift": "schematic",
    "logic": "logic bench in Icarus",
    "model": "model and extracted cells",
    "flow": "routed logic",
    "bank_noise": "extracted cells, estimate from .noise",
    "bank_settle": "extracted cells",
    "bank_leakage": "extracted cells",
    "bank_crosstalk": "extracted cells",
    "bank_model": "model",
    "bank_logic": "logic bench in Icarus",
    "bank_flow": "routed logic",
    "bias_noise": "extracted bias, tap and reference, estimate from .noise",
}

# A drawn cell's own configuration lists that cell alone, so its benches
# take the other cells from their schematics
SOURCE_OF_CONFIG = {
    "integrator": {"stability": "extracted integrator"},
    "dac_array": {"dac_step": "extracted array"},
    "enkor_bank": {bench: SOURCE[bench] + ", integrator schematic"
                   for bench in ("bank_noise", "bank_settle", "bank_leakage", "bank_crosstalk")},
}

# Rows of the model bench that the model itself gives
MODEL_ROWS = {"model_residual", "model_superposition"}

STATUS = {"pass": "met", "fail": "missed", "error": "not measured", "open": "missed, open"}

TEXT = re.compile(r"^(?P<worst>\S+) (?P<unit>.*?)\s*\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


def read_run(folder, names):
    """Return the rows of a run: name, status, limit, unit, worst and where, with every value of each.

    Items of the spec check that are no row of the configuration (the list of
    corners) are left out.
    """
    report = json.loads((folder / "report.json").read_text())
    values = {}
    with (folder / "spec" / "values.csv").open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
    rows = []
    for item in report["checks"]["spec"]["items"]:
        if item["name"] not in names:
            continue
        match = TEXT.match(item["text"])
        if not match and item["status"] != "error":
            raise ValueError(f"cannot read the item of {item['name']}: {item['text']}")
        fields = match.groupdict() if match else {"worst": "nan", "unit": "", "limit": "", "where": "no value"}
        rows.append({"name": item["name"], "status": item["status"], **fields,
                     "values": values.get(item["name"], [])})
    return report, rows


def number(value):
    return f"{value:.4g}"


def typical(row):
    """Return the typical corner's figures of a row as text."""
    at_tt = [(where, value) for where, value, unit in row["values"] if where.split()[0] == "tt"]
    if not at_tt:
        return "(not at tt)"
    samples = [value for where, value in at_tt if "sample" in where]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} in {len(samples)} samples"
    if len(at_tt) == 1:
        return number(at_tt[0][1])
    return " / ".join(f"{number(value)} ({where.split(' ', 1)[1]})" for where, value in at_tt)


def source(name, benches, config=""):
    if name in MODEL_ROWS:
        return "model"
    bench = benches.get(name, "")
    return SOURCE_OF_CONFIG.get(config, {}).get(bench) or SOURCE.get(bench, "")


def table(rows, benches, config=""):
    lines = ["| Row | Limit | tt | Worst, where | Unit | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['limit']} | {typical(row)} | {number(float(row['worst']))}, {row['where']} "
                     f"| {row['unit']} | {source(row['name'], benches, config)} | {STATUS.get(row['status'], row['status'])} |")
    return "\n".join(lines)


def benches_of(config):
    """Map each row to its bench from the configuration and its included limits."""
    text = pathlib.Path(config).read_text()
    include = re.search(r'^include\s*=\s*"([^"]+)"', text, re.M)
    if include:
        text += pathlib.Path(include.group(1)).read_text()
    benches = {}
    for block in text.split("[[spec]]")[1:]:
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
        figure = re.search(r'^figure\s*=\s*"([^".]+)\.', block, re.M)
        if name and figure:
            benches[name.group(1)] = figure.group(1)
    return benches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, such as signoff/enkor.toml")
    parser.add_argument("folder", type=pathlib.Path, help="its run folder, such as build/signoff/enkor")
    arguments = parser.parse_args()
    benches = benches_of(arguments.config)
    report, rows = read_run(arguments.folder, benches)
    print(f"reading {arguments.folder}: {len(rows)} rows, verdict {report['verdict']}", file=sys.stderr)
    print(table(rows, benches, pathlib.Path(arguments.config).stem))


if __name__ == "__main__":
    main()
