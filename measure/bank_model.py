"""Real-number model of the bank, calibrated by the eight-column sequencer."""

import math
import os
import pathlib
import sys

from measure import model

ROOT = model.ROOT
TOP = "enkor_bank_model_bench"
SOURCES = [ROOT / "model" / "enkor_bank_model_bench.sv", ROOT / "model" / "enkor_channel.sv",
           ROOT / "rtl" / "enkor_bank_cal.sv", ROOT / "rtl" / "enkor_cal.sv"]
COLUMNS = 8

# Pedestals spread evenly from 0.2 to 1.2 uA, given to the columns
# interleaved. Neighbours then sit about half the range apart and their codes
# differ in most bits (19 beside 76 at the nominal LSB), so a column that
# took its neighbour's comparator or lines would end far from its own
# pedestal.
SPREAD = [0.2e-6 + k * 1.0e-6 / (COLUMNS - 1) for k in range(COLUMNS)]
ORDER = (0, 4, 1, 5, 2, 6, 3, 7)
PEDESTALS = [SPREAD[k] for k in ORDER]


def log(message):
    print(f"bank_model: {message}", file=sys.stderr, flush=True)


def build(folder):
    """Compile the bank's model bench with the sequencer."""
    return model.build_model(folder, SOURCES, TOP, "enkor_bank_model.vvp")


def pedestal_arguments(pedestals):
    if len(pedestals) != COLUMNS:
        raise ValueError(f"{len(pedestals)} pedestals for {COLUMNS} columns")
    return [f"+iped{column}={pedestal:e}" for column, pedestal in enumerate(pedestals)]


def parse_columns(text):
    """Read the bench's column lines and cal_done, failing on a garbled, repeated or missing one."""
    columns = {}
    done = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("column", "cal_done"):
            continue
        try:
            if fields[0] == "cal_done":
                if len(fields) != 2 or done is not None:
                    raise ValueError
                done = int(fields[1])
                continue
            if len(fields) != 6:
                raise ValueError
            column = int(fields[1])
            row = {"column": column, "pedestal": float(fields[2]), "code": int(fields[3]), "net": float(fields[4]),
                   "range": int(fields[5])}
        except ValueError:
            raise ValueError(f"garbled line from the bank's model: '{line.strip()}'") from None
        if not 0 <= column < COLUMNS or column in columns:
            raise ValueError(f"unexpected or repeated column in '{line.strip()}'")
        if not (math.isfinite(row["pedestal"]) and math.isfinite(row["net"])):
            raise ValueError(f"column {column}'s line is not finite: '{line.strip()}'")
        if not 0 <= row["code"] <= 127 or row["range"] not in (0, 1):
            raise ValueError(f"column {column}'s code or cal_range is out of range: '{line.strip()}'")
        columns[column] = row

    missing = [column for column in range(COLUMNS) if column not in columns]
    if missing:
        raise ValueError(f"the bank's model printed no line for column(s) {', '.join(map(str, missing))}")
    if done != 1:
        raise ValueError(f"the bank's model ended with cal_done {done}, not 1")
    return [columns[column] for column in range(COLUMNS)]


def calibrate(binary, parameters, pedestals=PEDESTALS):
    """Calibrate the eight columns once and return their rows."""
    rows = parse_columns(model.run_model(binary, parameters, *pedestal_arguments(pedestals)))
    for row, pedestal in zip(rows, pedestals):
        if not math.isclose(row["pedestal"], pedestal, rel_tol=1e-5):
            raise ValueError(f"column {row['column']} ran at {row['pedestal']:e} A, not {pedestal:e} A")
    return rows


def table(rows):
    lines = ["column pedestal_ua code residual_na cal_range\n"]
    lines += [f"{row['column']} {row['pedestal'] * 1e6:.4f} {row['code']} {row['net'] * 1e9:.4f} {row['range']}\n"
              for row in rows]
    return "".join(lines)


def figures(rows):
    """Worst residual, each column's code and residual, and the count of cal_range flags."""
    values = {"residual_na": max(abs(row["net"]) for row in rows) * 1e9}
    for row in rows:
        values[f"code_{row['column']}"] = row["code"]
        values[f"residual_na_{row['column']}"] = row["net"] * 1e9
    values["range_flags"] = sum(row["range"] for row in rows)
    return values


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])

    # Take the parameters from this corner's block runs
    parameters, dac = model.block_parameters(folder, header, netlist)
    parameter_file = folder / "parameters.txt"
    parameter_file.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))

    # Calibrate the eight columns at once
    binary = build(folder)
    log("calibrating eight columns at " + ", ".join(f"{pedestal * 1e6:.3f}" for pedestal in PEDESTALS) + " uA")
    rows = calibrate(binary, parameter_file)
    (folder / "bank_model.txt").write_text(table(rows))
    for row in rows:
        log(f"column {row['column']}: {row['pedestal'] * 1e6:.3f} uA, code {row['code']}, "
            f"residual {row['net'] * 1e9:.3f} nA, cal_range {row['range']}")

    print(f"lsb_na = {(dac['i_code127'] - dac['i_zero']) / 127 * 1e9}")
    for name, value in figures(rows).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
