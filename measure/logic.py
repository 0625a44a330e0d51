"""Logic bench and reset test of enkor_cal in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("model/enkor_channel.sv", "rtl/enkor_cal.sv")
RUNS = (
    ("logic_bench", "bench/logic/enkor_logic_bench.sv", "failures"),
    ("cal_reset", "bench/logic/enkor_cal_reset.sv", "unknown_outputs"),
)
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


def run(root, work):
    """Compile and run both benches from root, returning their counts."""
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    for name, bench, figure in RUNS:
        binary = work / f"{name}.vvp"
        log = work / f"{name}.log"

        # Compile the bench with the model and the logic
        print(f"logic: compiling {bench}", file=sys.stderr)
        built = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary), bench, *SOURCES],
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
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        figures = run(ROOT, work)
    except (RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
