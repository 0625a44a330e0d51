"""Noise of the shared bias chain at a DAC at full scale."""

import math
import os
import pathlib
import re
import sys

from measure.noise import parse

# Instance paths of the bias bench, as flattened by ngspice
GROUPS = {
    "common": re.compile(r"^\.xbias\."),
    "own": re.compile(r"^\.x(tap|reference)\."),
    "dac": re.compile(r"^\.xs[a-d]\."),
    "bench": re.compile(r"^\.rbias_shunt$"),
}


def group_of(name):
    """Return the group of one device, or raise if it lies in none."""
    path = "." + re.sub(r"^[a-z]\.", "", name)
    for group, pattern in GROUPS.items():
        if pattern.search(path):
            return group
    raise ValueError(f"device {name} is in no group")


def shares(devices):
    """Return the root-sum-square noise of each group, in A rms."""
    power = {group: 0.0 for group in GROUPS}
    for name, value in devices.items():
        power[group_of(name)] += value * value
    for group in ("common", "own", "dac"):
        if power[group] == 0.0:
            raise ValueError(f"no device of group {group} found")
    return {group: math.sqrt(total) for group, total in power.items()}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (sys.argv[1] if len(sys.argv) > 1 else "bias_noise_devices.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        devices = parse(path.read_text())
        groups = shares(devices)
    except (OSError, ValueError) as error:
        print(f"bias_noise: {error}", file=sys.stderr)
        return 1
    print(f"found {len(devices)} noisy devices", file=sys.stderr)
    for group, value in groups.items():
        print(f"noise_{group}_na = {value * 1e9:.6g}")

    # largest common sources
    common = [(name, value) for name, value in devices.items() if group_of(name) == "common"]
    for name, value in sorted(common, key=lambda item: -item[1])[:6]:
        print(f"common {name}: {value * 1e9:.3g} nA", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
