"""Residual drift over temperature at a code held from 27 C."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
TEMPERATURES = (27, 0, 70)

VALUE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*interrupted due to error)")
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")


def parse_values(text, names):
    """Return the named figures printed as 'name = number', failing on any that is missing or not finite."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group("name") in names:
            try:
                values[match.group("name")] = float(match.group("value"))
            except ValueError as error:
                raise ValueError(f"{match.group('name')} is not a number: {match.group('value')}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} is not finite")
    return values


def shift(net_by_temperature, reference=27):
    """Return the largest move of the net current from its value at the reference temperature."""
    if reference not in net_by_temperature or len(net_by_temperature) < 2:
        raise ValueError("shift needs the reference temperature and at least one other")
    base = net_by_temperature[reference]
    return max(abs(value - base) for temperature, value in net_by_temperature.items() if temperature != reference)


def held_code(values):
    """Return the code that a finished search left, failing where it did not finish."""
    if values["cal_done"] != 1 or values["cal_range"] != 0:
        raise ValueError(f"the search did not end in range (cal_done {values['cal_done']:g}, cal_range {values['cal_range']:g})")
    code = values["code"]
    if code != int(code) or not 0 <= code <= 127:
        raise ValueError(f"code {code} is not a DAC code")
    return int(code)


def compose(deck, header, netlist, links=None, extra=""):
    """Return a runnable deck: title, header and netlist, then the deck's body with its bench includes read in."""
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])

    # Read bench-local files in, so that $ROOT in them can be replaced; include ip/ files by path
    def include(match):
        path = (deck.parent / match.group(1)).resolve()
        if path.parent == BENCH.resolve():
            text = path.read_text()
            for old, new in (links or {}).items():
                text = text.replace(old, new)
            return text
        return f".include {path}"

    body = INCLUDE.sub(include, body)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{extra}{body}\n"


def run(deck_text, folder, name, bench="drift"):
    """Run one deck in ngspice and return its log, failing on any simulator error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{bench}: running {name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    failure = FAILURE.search(text)
    if failure:
        raise RuntimeError(f"{name}: {failure.group(0).strip()}, see {log}")
    return text


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])

    # Link the logic here, since ngspice lowers the case of a sim_args path
    logic = folder / "enkor_cal.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build" / "rtl" / "enkor_cal.vvp")
    links = {"$ROOT/build/rtl/enkor_cal.vvp": "./enkor_cal.vvp"}

    # Calibrate at the header's own temperature, 27 C
    text = run(compose(BENCH / "calibration.sp", header, netlist, links), folder, "calibration")
    values = parse_values(text, ["code", "cal_done", "cal_range", "residual_na"])
    code = held_code(values)
    print(f"code = {code}")
    print(f"calibrated_residual_na = {values['residual_na']}")

    # Hold the code and H, and read the net current at each temperature
    net = {}
    for temperature in TEMPERATURES:
        warm = folder / f"header_{temperature}.spice"
        warm.write_text(re.sub(r"(?m)^\.temp\s+\S+", f".temp {temperature}", header.read_text()))
        held = f".param code={code}\n.param half=1\n"
        text = run(compose(BENCH / "drift_hold.sp", warm, netlist, links, held), folder, f"hold_{temperature}")
        if f"Doing analysis at TEMP = {temperature:.6f}" not in text:
            raise RuntimeError(f"hold_{temperature} did not run at {temperature} C")
        net[temperature] = parse_values(text, ["net_na"])["net_na"]
        print(f"net_{temperature}c_na = {net[temperature]}")
    print(f"shift_na = {shift(net)}")


if __name__ == "__main__":
    main()
