"""Logic bench and reset test of enkor_cal in Icarus, for the channel or the bank."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("model/enkor_channel.sv", "rtl/enkor_bank_cal.sv", "rtl/enkor_cal.sv")

# Runs of each size: name, bench file, top module, its column count (None
# for a bench without the parameter) and the figure that it prints
RUNS = {
    "channel": (
        ("logic_bench", "bench/logic/enkor_logic_bench.sv", "enkor_logic_bench", None, "failures"),
        ("cal_reset", "bench/logic/enkor_cal_reset.sv", "enkor_cal_reset", 1, "unknown_outputs"),
    ),
    "bank": (
        ("bank_logic_bench", "bench/logic/enkor_bank_logic_bench.sv", "enkor_bank_logic_bench", None, "failures"),
        ("bank_cal_reset", "bench/logic/enkor_cal_reset.sv", "enkor_cal_reset", 8, "unknown_outputs"),
    ),
}
TIMEOUT = 120


def count(text, name):
    """Return the one count printed as 'name = N', failing on a missing, doubled or garbled one."""
    found = re.findall(rf"(?m)^\s*{name}\b.*$", text)
    if len(found) != 1:
        raise ValueError(f"the run printed {len(found)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", found[0])
    if match is None:
        raise ValueError(f"garbled count: {found[0]!r}")
    return int(match.group(1))


def failures(text):
    """Return the bench's failure count, which must match its FAIL lines."""
    value = count(text, "failures")
    listed = len(re.findall(r"(?m)^FAIL ", text))
    if listed != value:
        raise ValueError(f"the bench counted {value} failures but listed {listed}")
    return value


def run(root, work, size="channel"):
    """Compile and run the logic bench and the reset test of one size from root, returning their counts."""
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, bench, top, columns, figure in RUNS[size]:
        binary = work / f"{name}.vvp"
        log = work / f"{name}.log"

        # Compile the bench with the model and the logic
        print(f"logic: compiling {bench}" + (f" for {columns} column(s)" if columns else ""), file=sys.stderr)
        options = ["-s", top] + ([f"-P{top}.COLUMNS={columns}"] if columns else [])
        built = subprocess.run(
            ["iverilog", "-g2012", *options, "-o", str(binary), bench, *SOURCES],
            cwd=root, capture_output=True, text=True,
        )
        if built.returncode != 0:
            raise RuntimeError(f"{name}: iverilog exited with {built.returncode}: {built.stderr.strip()}")

        # Run it and keep its log
        print(f"logic: running {name}", file=sys.stderr)
        try:
            done = subprocess.run(["vvp", "-n", str(binary)], cwd=root, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise RuntimeError(f"{name}: vvp ran past {TIMEOUT} s") from error
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RuntimeError(f"{name}: vvp exited with {done.returncode}, see {log}")
        for line in done.stdout.splitlines():
            if line.startswith("FAIL "):
                print(f"logic: {line}", file=sys.stderr)

        figures[figure] = failures(done.stdout) if figure == "failures" else count(done.stdout, figure)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--size", choices=sorted(RUNS), default="channel",
                        help="the channel's single-column benches or the bank's eight-column ones")
    size = parser.parse_args().size
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / size)).resolve()
    try:
        figures = run(ROOT, work, size)
    except (RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
