"""Noise shares of the bank's victim column."""

import math
import os
import pathlib
import re
import sys

from measure.noise import parse

VICTIM = 7

# Lowest transimpedance of column 7 at the band's lower edge, in V/A. Its
# 10 pF gives about 3e8 V/A at 50 Hz, and a column held in reset by a
# floating level shifter gives about 500 V/A.
MIN_TRANSIMPEDANCE = 1e7

# Instance paths of the bank bench, as flattened by ngspice. The bank's line
# resistors are grouped by the columns they reach. The segment into column
# 7's own taps is its own, and every segment before it also feeds other
# columns, so it counts as common.
GROUPS = {
    "common": [
        re.compile(r"\.xbank\.x(bias|up_settle)\."),
        re.compile(r"^\.(rbias_shunt|rref|rsettle|rrst|rclk|rh|rg)$"),
        re.compile(rf"\.xbank\.r(vssa|vdda)(_b|[0-{VICTIM - 1}])$"),
        re.compile(rf"\.xbank\.rvref[0-{VICTIM - 1}]$"),
    ],
    "own": [
        re.compile(rf"\.xbank\.x(column|tap){VICTIM}\."),
        re.compile(rf"\.x(pixel|code){VICTIM}\."),
        re.compile(rf"\.xbank\.rv(ssa|dda|ref){VICTIM}$"),
    ],
    "neighbours": [
        re.compile(rf"\.xbank\.x(column|tap)[0-{VICTIM - 1}]\."),
        re.compile(rf"\.x(pixel|code)[0-{VICTIM - 1}]\."),
    ],
}


def group_of(name):
    """Return the group of one device, or raise if it lies in none."""
    path = "." + name
    for group, patterns in GROUPS.items():
        if any(pattern.search(path) for pattern in patterns):
            return group
    raise ValueError(f"device {name} is in no group")


def instance(name):
    """Return the instance path of a device, without its type and kit model."""
    parts = re.sub(r"^[a-z]\.", "", name).split(".")
    if len(parts) > 1 and parts[-1].startswith("n") and parts[-2].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def split(devices):
    """Return the devices of each group with their noise, in A rms."""
    groups = {group: {} for group in GROUPS}
    for name, value in devices.items():
        groups[group_of(name)][name] = value
    for group, members in groups.items():
        if not members:
            raise ValueError(f"no device of group {group} found")
    return groups


def transimpedance(text):
    """Return the ratio of output to input noise density at the lowest frequency, in V/A."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] != "frequency":
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError("no noise density found")
    frequency, input_density, output_density = min(rows)
    if not (math.isfinite(input_density) and math.isfinite(output_density)) or input_density <= 0:
        raise ValueError(f"noise density at {frequency:g} Hz is {input_density}")
    return output_density / input_density


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def read_raw(text):
    """Return the vectors of an ASCII rawfile by name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError("not an ASCII rawfile") from error
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = [float(field) for line in lines[values_at:] for field in line.split()[-1:] if line.strip()]
    if len(numbers) != count * points:
        raise ValueError(f"rawfile holds {len(numbers)} values, not {count * points}")
    return {name: numbers[k::count] for k, name in enumerate(names)}


def group_densities(vectors):
    """Return the input-referred noise density of each group at each frequency, in A/rtHz."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"no {name} in the noise spectra")
    totals = {name[len("onoise_"):]: values for name, values in vectors.items()
              if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {name: values for name, values in totals.items()
               if not any(name[:index] in totals for index, char in enumerate(name) if char == "_")}
    power = {group: [0.0] * len(vectors["frequency"]) for group in GROUPS}
    for name, values in devices.items():
        group = group_of(name)
        power[group] = [total + value * value for total, value in zip(power[group], values)]
    rows = []
    for k, frequency in enumerate(vectors["frequency"]):
        output, inputs = vectors["onoise_spectrum"][k], vectors["inoise_spectrum"][k]
        if not (output > 0 and inputs > 0):
            raise ValueError(f"noise density at {frequency:g} Hz is {inputs}")
        gain = output / inputs
        rows.append([frequency] + [math.sqrt(power[group][k]) / gain for group in GROUPS] + [inputs])
    return rows


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / (sys.argv[1] if len(sys.argv) > 1 else "noise_devices.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        devices = parse(path.read_text())
        groups = split(devices)
        gain = transimpedance((folder / "noise_density.txt").read_text())
    except (OSError, ValueError) as error:
        print(f"bank_noise: {error}", file=sys.stderr)
        return 1
    print(f"found {len(devices)} noisy devices", file=sys.stderr)
    for group, members in groups.items():
        print(f"{group}: {len(members)} devices", file=sys.stderr)

    # check that column 7 integrates
    print(f"transimpedance at the lowest frequency {gain:.3g} V/A", file=sys.stderr)
    if gain < MIN_TRANSIMPEDANCE:
        print(f"bank_noise: column 7 does not integrate ({gain:.3g} V/A)", file=sys.stderr)
        return 1

    # figures of the three groups
    for group, members in groups.items():
        print(f"noise_{group}_na = {rss(members.values()) * 1e9:.6g}")

    # common part, largest first
    for name, value in sorted(groups["common"].items(), key=lambda item: -item[1]):
        print(f"common {instance(name)}: {value * 1e9:.3g} nA")

    # density of each group for the datasheet
    try:
        rows = group_densities(read_raw((folder / "noise_spectra.raw").read_text()))
    except (OSError, ValueError) as error:
        print(f"bank_noise: {error}", file=sys.stderr)
        return 1
    header = "frequency " + " ".join(GROUPS) + " total\n"
    (folder / "bank_noise_density.txt").write_text(header + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    print(f"wrote {len(rows)} points of group density", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
