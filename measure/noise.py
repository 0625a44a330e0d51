"""Noise shares of the channel's device groups."""

import math
import os
import pathlib
import re
import sys

# Cells of enkor_core, as flattened by ngspice. The drawn cells are simulated
# from their extractions, whose devices carry no schematic names, so the
# shares go by cell.
GROUPS = {
    "array": re.compile(r"\.xcore\.xcolumn\.xdac\."),
    "reference": re.compile(r"\.xcore\.xcolumn\.xreference\."),
    "tap": re.compile(r"\.xcore\.xtap\."),
    "bias": re.compile(r"\.xcore\.xbias\."),
    "integrator": re.compile(r"\.xcore\.xcolumn\.xintegrator\."),
}

LINE = re.compile(r"^(?P<kind>[io])noise_total_(?P<name>.+?)\s*=\s*(?P<value>\S+)\s*$")


def parse(text, kind="i"):
    """Return the integrated input (or output) noise of each device, in A rms, by name."""
    entries = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group("kind") != kind:
            continue
        value = float(match.group("value"))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise of {match.group('name')} is {value}")
        entries[match.group("name")] = value
    if not entries:
        raise ValueError("no per-device noise found")

    # Keep device totals and drop their own sources (flicker, thermal, ...)
    return {
        name: value
        for name, value in entries.items()
        if not any(name[:index] in entries for index, char in enumerate(name) if char == "_")
    }


def group_shares(devices):
    """Return the root-sum-square noise of each group, and of the rest, in A rms."""
    power = {name: 0.0 for name in GROUPS}
    power["other"] = 0.0
    for name, value in devices.items():
        group = next((key for key, pattern in GROUPS.items() if pattern.search("." + name)), "other")
        power[group] += value * value
    for name in GROUPS:
        if power[name] == 0.0:
            raise ValueError(f"no device of group {name} found")
    return {name: math.sqrt(total) for name, total in power.items()}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (sys.argv[1] if len(sys.argv) > 1 else "noise_devices.txt")
    print(f"reading {path}", file=sys.stderr)
    devices = parse(path.read_text())
    print(f"found {len(devices)} noisy devices", file=sys.stderr)
    for name, value in group_shares(devices).items():
        print(f"noise_{name}_na = {value * 1e9:.6g}")


if __name__ == "__main__":
    main()
