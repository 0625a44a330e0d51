#!/usr/bin/env python3
"""ENKOR datasheet curves"""

import argparse
import csv
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import drift, model, swing  # noqa: E402

CONFIG = "signoff/enkor.toml"
MODEL_CORNERS = ("tt", "slow_cold", "fast_hot")
CODE_THRESHOLD_V = 0.5
RESIDUAL_LIMIT_NA = 15.0
AGREEMENT_LIMIT_NA = 2.0
COLORS = ("tab:blue", "tab:orange", "tab:green")
WIDTH_IN = 8.0
DPI = 100

# The model bench has no way to leave out its pedestal rows, so one call at
# the three corners also replays the pedestals of model_agreement there.
RUNS = {
    "calibration": ["calibration", "--corner", "tt", "--at", "iped=0.635u", "--samples", "0"],
    "stability": ["stability", "--corner", "tt"],
    "noise": ["noise", "--corner", "tt"],
    "swing": ["swing", "--corner", "slow_cold"],
    "gain": ["gain", "--corner", "tt"],
    "dac_step": ["dac_step", "--corner", "tt"],
    "model": ["model", "--corner", ",".join(MODEL_CORNERS)],
}

PICTURES = {
    "dac": "doc/datasheet_dac.png",
    "residual": "doc/datasheet_residual.png",
    "loop_gain": "doc/datasheet_loop_gain.png",
    "noise": "doc/datasheet_noise.png",
    "linearity": "doc/datasheet_linearity.png",
    "calibration": "doc/datasheet_calibration.png",
    "agreement": "doc/datasheet_agreement.png",
    "gain": "doc/datasheet_gain.png",
}

LOOP_COLUMNS = ["frequency", "gain_integrate", "phase_integrate", "gain_reset", "phase_reset", "gain_low", "phase_low"]
LOOPS = {"integrate": "integrate loop", "reset": "reset loop", "low": "integrate loop at low gain"}
NOISE_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]
CODE_BITS = [f"v(code{bit})" for bit in range(6, -1, -1)]
WAVE_COLUMNS = ["time", "v(xcore.int)", "v(out)", "v(col)", "v(rst)"] + CODE_BITS
GAIN_COLUMNS = ["time", "v(out)"]

# Lines of the gain bench: RST release, the end of the line and the net
# current, in nA or as the dark figure that it adds to a signal, as in
# bench/gain.sp
GAIN_LINES = {
    "high gain, 40 nA signal": (220e-6, 410e-6, 40.0, "dark_high_na"),
    "low gain, 200 nA signal": (620e-6, 810e-6, 200.0, "dark_low_na"),
    "low gain, 250 nA net": (820e-6, 1010e-6, 250.0, None),
    "low gain, -100 nA net": (1020e-6, 1210e-6, -100.0, None),
}

CODE_COLUMNS = ["code", "current_A"]
SWEEP_COLUMNS = ["pedestal_A", "code", "residual_A", "cal_done", "cal_range"]
AGREEMENT_COLUMNS = ["point", "model_nA", "transistor_nA"]
AGREEMENT_POINTS = 8

# Segment boundaries whose step the dac_step bench prints in each sample,
# as the code above the boundary, and the step row's limits as DNL
BOUNDARIES = (16, 32, 48, 64, 80, 96, 112)
STEP_SAMPLES = 30
DNL_LIMIT_LSB = 0.5


class DatasheetDataError(ValueError):
    pass


def log(message):
    print(f"datasheet: {message}", flush=True)


# Readers

def _lines(path):
    """Return the non-blank lines of a data file, failing on a missing or empty one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetDataError(f"no data at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetDataError(f"{path} is empty")
    return lines


def _numbers(path, rows, width, first_line):
    """Return the rows as a float array of the given width, every value finite."""
    if not rows:
        raise DatasheetDataError(f"{path} holds a header and no data")
    for index, fields in enumerate(rows):
        if len(fields) != width:
            raise DatasheetDataError(f"{path} line {first_line + index} has {len(fields)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DatasheetDataError(f"cannot read {path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise DatasheetDataError(f"{path} holds values that are not finite")
    return data


def read_wrdata(path, columns, minimum_rows=2):
    """Read a wrdata file written with one scale and a name line, and return {column: array}."""
    lines = _lines(path)
    if lines[0] != columns:
        raise DatasheetDataError(f"{path} has columns {' '.join(lines[0])}, expected {' '.join(columns)}")
    data = _numbers(path, lines[1:], len(columns), 2)
    if len(data) < minimum_rows:
        raise DatasheetDataError(f"{path} has {len(data)} rows, expected at least {minimum_rows}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetDataError(f"{path} has a {columns[0]} column that does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def _model_table(path, columns):
    """Read a model bench table, whose first line may name its columns."""
    lines = _lines(path)
    first = 1
    if lines[0] == columns:
        lines = lines[1:]
        first = 2
    return _numbers(path, lines, len(columns), first)


def _whole(path, values, name, low, high):
    """Return values as integers, failing on a fraction or a value outside low to high."""
    if np.any(values != np.round(values)) or np.any(values < low) or np.any(values > high):
        raise DatasheetDataError(f"{path} has a {name} that is not a whole number from {low} to {high}")
    return values.astype(int)


def read_codes(path):
    """Return the model's DAC current in A for codes 0 to 127."""
    data = _model_table(path, CODE_COLUMNS)
    codes = _whole(path, data[:, 0], "code", 0, 127)
    if len(codes) != 128 or np.any(codes != np.arange(128)):
        raise DatasheetDataError(f"{path} does not list codes 0 to 127 once each, in order")
    return data[:, 1]


def read_sweep(path):
    """Return {column: array} of the model's pedestal sweep."""
    data = _model_table(path, SWEEP_COLUMNS)
    if len(data) < 2:
        raise DatasheetDataError(f"{path} has {len(data)} pedestals, expected at least 2")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetDataError(f"{path} has pedestals that do not increase")
    sweep = {name: data[:, index] for index, name in enumerate(SWEEP_COLUMNS)}
    sweep["code"] = _whole(path, sweep["code"], "code", 0, 127)
    sweep["cal_done"] = _whole(path, sweep["cal_done"], "cal_done", 0, 1)
    sweep["cal_range"] = _whole(path, sweep["cal_range"], "cal_range", 0, 1)
    return sweep


def read_agreement(path):
    """Return the model's and the transistors' net current in nA at points 1 to 8."""
    data = _model_table(path, AGREEMENT_COLUMNS)
    points = _whole(path, data[:, 0], "point", 1, AGREEMENT_POINTS)
    if len(points) != AGREEMENT_POINTS or np.any(points != np.arange(1, AGREEMENT_POINTS + 1)):
        raise DatasheetDataError(f"{path} does not list points 1 to {AGREEMENT_POINTS} once each, in order")
    return data[:, 1], data[:, 2]


def step_name(code):
    """Name of the dac_step figure of the step into code."""
    return "step_lsb" if code == 64 else f"step_{code - 1}_{code}_lsb"


def read_steps(folder):
    """Return {code: steps in LSB over the samples} from the run logs of a dac_step run."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*_sample_*/run.log"))
    if len(logs) != STEP_SAMPLES:
        raise DatasheetDataError(f"{folder} holds {len(logs)} sample runs, expected {STEP_SAMPLES}")
    steps = {code: [] for code in BOUNDARIES}
    for path in logs:
        text = path.read_text()
        for code in BOUNDARIES:
            found = re.findall(rf"^{step_name(code)} = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise DatasheetDataError(f"{path} gives {step_name(code)} {len(found)} times, expected once")
            try:
                value = float(found[0])
            except ValueError as error:
                raise DatasheetDataError(f"cannot read {step_name(code)} in {path}: {error}") from error
            if not np.isfinite(value):
                raise DatasheetDataError(f"{path} gives a {step_name(code)} that is not finite")
            steps[code].append(value)
    return {code: np.array(values) for code, values in steps.items()}


def read_values(folder):
    """Return {row: [(where, value)]} from a run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetDataError(f"no values at {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetDataError(f"cannot read {path}: {error}") from error
    return values


# Figures from the curves

def dac_linearity(currents):
    """Return the end-point LSB, the DNL of codes 1 to 127 and the INL of codes 0 to 127, in LSB."""
    try:
        lsb, dnl, inl = model.transfer_errors(list(currents))
    except ValueError as error:
        raise DatasheetDataError(str(error)) from error
    return lsb, np.asarray(dnl), np.asarray(inl)


def crossover(frequency, gain_db, phase_deg):
    """Return the unity-gain frequency and the phase margin of a loop gain."""
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(below) == 0:
        raise DatasheetDataError("the loop gain never falls through 0 dB")
    index = below[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_frequency, 180.0 + phase


def code_trace(waves, threshold=CODE_THRESHOLD_V):
    """Return the DAC code at every time point from the code bits."""
    code = np.zeros(len(waves["time"]), dtype=int)
    for name in CODE_BITS:
        code = 2 * code + (waves[name] > threshold)
    return code


def straight_line(integrator_out, out, low, high):
    """Fit OUT against INT where OUT lies from low to high, and return the fit's slope, offset and deviation."""
    inside = (out >= low) & (out <= high)
    if inside.sum() < 2:
        raise DatasheetDataError("the linear window holds fewer than two points")
    slope, offset = np.polyfit(integrator_out[inside], out[inside], 1)
    return slope, offset, out - (slope * integrator_out + offset)


# Runs

def commit_label():
    """Return the short commit id, with '+ local changes' when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"datasheet: git rev-parse failed: {head.stderr.strip()}")

    # Leave the pictures out, since a redraw changes them
    excluded = [f":(exclude){path}" for path in PICTURES.values()]
    status = subprocess.run(["git", "status", "--porcelain", "--", "."] + excluded, cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise SystemExit(f"datasheet: git status failed: {status.stderr.strip()}")
    return head.stdout.strip() + (" + local changes" if status.stdout.strip() else "")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(build, cores, signoff):
    """Run every bench into build, and return the names whose signoff sim did not end cleanly."""
    build.mkdir(parents=True, exist_ok=True)
    label = commit_label()
    (build / "commit.txt").write_text(label + "\n")
    log(f"simulating at commit {label} into {build}")

    failed = []
    for name, arguments in RUNS.items():
        command = [signoff, "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(build / name)]
        log(f"{name}: {' '.join(command)}")
        start_cpu, start_wall = cpu_seconds(), time.monotonic()
        with (build / f"{name}.log").open("w") as output:
            done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            output.write(done.stdout)
        for line in done.stdout.splitlines():
            print(f"  {line}", flush=True)
        log(f"{name}: exit {done.returncode}, {cpu_seconds() - start_cpu:.0f} CPU-s, "
            f"{time.monotonic() - start_wall:.0f} s")
        if done.returncode != 0:
            failed.append(name)
    return failed


def run_folder(build, name, point):
    return build / name / "spec" / RUNS[name][0] / point


def bench_figure(build, name, row):
    """Return the one figure of a row that the run printed."""
    values = read_values(build / name).get(row, [])
    if len(values) != 1:
        raise DatasheetDataError(f"the {name} run holds {len(values)} values of row {row}, expected 1")
    return values[0][1]


def extracted(build, name):
    """Say how the run held the DAC array."""
    if (build / name / "cells" / "dac_array").is_dir():
        return "schematic with the extracted DAC array"
    return "schematic"


# Pictures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def _save(figure, path, source, commit):
    """Put the source and commit under the figure and write it as a small PNG."""
    plt = _pyplot()
    figure.text(0.01, 0.005, f"Source: {source}. Commit {commit}.", fontsize=7.5, color="0.3", va="bottom")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Store with a palette, which keeps the antialiased lines and a third of the bytes
    from PIL import Image
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    small.save(path, optimize=True)
    log(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({path.stat().st_size // 1024} kB)")


def draw_dac(build, path, commit):
    transfers = {corner: read_codes(run_folder(build, "model", corner) / "codes.txt") for corner in MODEL_CORNERS}
    steps = read_steps(build / "dac_step" / "spec" / "dac_step")
    plt = _pyplot()
    figure, (transfer, dnl_axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    for (corner, currents), color in zip(transfers.items(), COLORS):
        lsb, dnl, _ = dac_linearity(currents)
        transfer.plot(np.arange(128), currents * 1e6, color=color, label=f"{corner}, LSB {lsb * 1e9:.2f} nA")
        worst = np.abs(dnl).max()
        dnl_axes.step(np.arange(1, 128), dnl, where="mid", color=color, label=f"model {corner}, |DNL| up to {worst:.1e} LSB")
    codes = np.concatenate([np.full(len(values), code) for code, values in steps.items()])
    boundary_dnl = np.concatenate(list(steps.values())) - 1.0
    dnl_axes.plot(codes, boundary_dnl, "o", color="black", markersize=2.5, alpha=0.6,
                  label=f"{STEP_SAMPLES} mismatch samples at tt, {boundary_dnl.min():+.2f} to "
                        f"{boundary_dnl.max():+.2f} LSB")
    for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        dnl_axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    transfer.set_ylabel("DAC current (uA)")
    transfer.set_title("DAC transfer with H off (model), and DNL at the segment boundaries")
    transfer.legend(loc="upper left")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlim(0, 127)
    dnl_axes.set_ylim(-0.75, 0.75)
    dnl_axes.set_xticks(range(0, 128, 16))
    dnl_axes.legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, "model (signoff sim model at tt, slow_cold, fast_hot); "
          "boundary steps on the extracted array (signoff sim dac_step at tt)", commit)


def draw_residual(build, path, commit):
    sweeps = {corner: read_sweep(run_folder(build, "model", corner) / "sweep.txt") for corner in MODEL_CORNERS}
    plt = _pyplot()
    figure, panels = plt.subplots(len(MODEL_CORNERS), 1, figsize=(WIDTH_IN, 6.4), sharex=True, sharey=True)
    for (corner, sweep), axes, color in zip(sweeps.items(), panels, COLORS):
        pedestal, residual = sweep["pedestal_A"] * 1e6, sweep["residual_A"] * 1e9
        axes.plot(pedestal, residual, linewidth=0.6, color=color,
                  label=f"{corner}, {residual.min():+.2f} to {residual.max():+.2f} nA")
        flagged = (sweep["cal_range"] == 1) | (sweep["cal_done"] == 0)
        if flagged.any():
            axes.plot(pedestal[flagged], residual[flagged], "x", color="red",
                      label=f"cal_range set or cal_done clear ({flagged.sum()})")
        for limit in (-RESIDUAL_LIMIT_NA, RESIDUAL_LIMIT_NA):
            axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_ylabel("residual (nA)")
        axes.legend(loc="lower right", fontsize=8)
    panels[0].set_title("Residual after calibration against pedestal, 1 nA steps, limit 15 nA")
    panels[-1].set_xlabel("pedestal (uA)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, "model, signoff sim model at tt, slow_cold and fast_hot", commit)


def draw_loop_gain(build, path, commit):
    data = read_wrdata(run_folder(build, "stability", "tt") / "loop_gain.txt", LOOP_COLUMNS)
    plt = _pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    for loop, name in LOOPS.items():
        gain, phase = data[f"gain_{loop}"], data[f"phase_{loop}"]
        unity, margin = crossover(data["frequency"], gain, phase)
        label = f"{name}, {unity / 1e6:.3g} MHz, {margin:.1f} deg margin"
        gain_axes.semilogx(data["frequency"], gain, label=label)
        phase_axes.semilogx(data["frequency"], phase, label=label)
    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("Integrator loop gain at tt, 20 pF column, DAC at full scale")
    gain_axes.legend(loc="lower left")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(data["frequency"][0], data["frequency"][-1])
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, f"{extracted(build, 'stability')}, signoff sim stability at tt", commit)


def draw_noise(build, path, commit):
    data = read_wrdata(run_folder(build, "noise", "tt") / "noise_density.txt", NOISE_COLUMNS)
    total = bench_figure(build, "noise", "noise")
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.2))
    axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e15,
                label=f"input-referred, {total:.4f} nA rms from 50 Hz to 2.5 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (fA/sqrt(Hz))")
    axes.set_title("Input noise density at tt, DAC at full scale (estimate from .noise)")
    axes.legend(loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, f"{extracted(build, 'noise')}, signoff sim noise at tt", commit)


def draw_bank_noise(folder, path, run):
    """Draw the victim column's common and own noise density from a bank_noise run folder of the named run."""
    rows = [line.split() for line in (folder / "bank_noise_density.txt").read_text().splitlines()[1:]]
    if len(rows) < 2:
        raise ValueError(f"{folder} holds no bank noise density")
    frequency, common, own, neighbours, total = (np.array([float(row[k]) for row in rows]) for k in range(5))
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.2))
    axes.loglog(frequency, total * 1e15, label="whole input noise of column 7")
    axes.loglog(frequency, own * 1e15, label="own: its column, tap and pixel")
    axes.loglog(frequency, common * 1e15, label="common to all eight columns: the shared bias")
    axes.loglog(frequency, neighbours * 1e15, label="from the seven other columns")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (fA/sqrt(Hz))")
    axes.set_title("Bank input noise density at tt, DAC at full scale (estimate from .noise)")
    axes.legend(loc="lower left", fontsize=7.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, f"extracted arrays, bank_noise at tt in {run}", run.split()[-1])


def draw_linearity(build, path, commit):
    ramp = run_folder(build, "swing", "slow_cold") / "swing.txt"
    try:
        time_s, out, integrator_out, _ = swing.load_ramp(str(ramp))
    except swing.SwingDataError as error:
        raise DatasheetDataError(str(error)) from error
    low, high = swing.widest_linear_window(time_s, out)
    _, _, deviation = straight_line(integrator_out, out, low, high)
    inside = (out >= low) & (out <= high)
    span = high - low
    plt = _pyplot()
    figure, (line_axes, error_axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    line_axes.plot(integrator_out, out, label="OUT")
    line_axes.plot(integrator_out[inside], out[inside], linewidth=2.5, alpha=0.5,
                   label=f"linear within 0.2 %, {low:.3f} to {high:.3f} V ({span:.3f} V)")
    line_axes.set_ylabel("OUT (V)")
    line_axes.set_title("Output against INT at slow_cold, and deviation from the straight-line fit")
    line_axes.legend(loc="upper left")
    error_axes.plot(integrator_out, deviation * 1e3)
    for bound in (-swing.LINEAR_TOLERANCE * span, swing.LINEAR_TOLERANCE * span):
        error_axes.axhline(bound * 1e3, color="0.4", linestyle="--", linewidth=0.8)
    error_axes.set_ylim(-10 * swing.LINEAR_TOLERANCE * span * 1e3, 10 * swing.LINEAR_TOLERANCE * span * 1e3)
    error_axes.set_xlabel("INT (V)")
    error_axes.set_ylabel("deviation (mV)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, "schematic, signoff sim swing at slow_cold", commit)


def draw_calibration(build, path, commit):
    folder = run_folder(build, "calibration", "tt_iped_0.635u")
    waves = read_wrdata(folder / "calibration_waves.txt", WAVE_COLUMNS)
    code = code_trace(waves)
    time_us = waves["time"] * 1e6
    plt = _pyplot()
    figure, axes = plt.subplots(4, 1, figsize=(WIDTH_IN, 7.2), sharex=True,
                                gridspec_kw={"height_ratios": [3, 2, 1, 2]})
    axes[0].plot(time_us, waves["v(xcore.int)"], label="INT")
    axes[0].plot(time_us, waves["v(out)"], label="OUT", linewidth=0.8)
    axes[0].axhline(1.5, color="0.4", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[0].set_title("Power-up calibration and first lines at tt, pedestal 0.635 uA")
    axes[1].plot(time_us, waves["v(col)"], color="tab:green", label="COL")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    axes[2].plot(time_us, waves["v(rst)"], color="tab:red", label="RST")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="center right")
    axes[3].step(time_us, code, where="post", color="black", label=f"code, {code[-1]} at the end")
    axes[3].set_ylim(-4, 131)
    axes[3].set_yticks(range(0, 129, 32))
    axes[3].set_ylabel("code")
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(time_us[0], time_us[-1])
    axes[3].legend(loc="center right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    source = extracted(build, "calibration").replace("schematic", "transistors")
    _save(figure, path, f"{source}, enkor_cal in Icarus, signoff sim calibration at tt", commit)


def draw_gain(build, path, commit):
    folder = run_folder(build, "gain", "tt")
    waves = read_wrdata(folder / "gain_waves.txt", GAIN_COLUMNS)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise DatasheetDataError(f"no log at {log_path}")
    try:
        dark = drift.parse_values(log_path.read_text(), ["dark_high_na", "dark_low_na"])
    except ValueError as error:
        raise DatasheetDataError(f"{log_path}: {error}") from error
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.6))
    styles = zip(COLORS + ("tab:red",), ("-", "--", "-", "-"), (1.2, 2.4, 1.2, 1.2))
    for (label, (start, end, current, offset)), (color, style, width) in zip(GAIN_LINES.items(), styles):
        net = current + (dark[offset] if offset else 0.0)
        inside = (waves["time"] > start + 1e-6) & (waves["time"] < end)
        if inside.sum() < 2:
            raise DatasheetDataError(f"the gain run holds no data for the line from {start * 1e6:.0f} us")
        charge = net * 1e-9 * (waves["time"][inside] - start) * 1e12
        axes.plot(charge, waves["v(out)"][inside], color=color, linestyle=style, linewidth=width,
                  label=f"{label}, {net:.1f} nA net")
    axes.set_xlabel("integrated charge (pC)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Output against integrated charge over a 38-cycle line at tt, both gains")
    axes.legend(loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, f"{extracted(build, 'gain')}, signoff sim gain at tt", commit)


def amps(word):
    """Return a pedestal such as 0.635u in A."""
    try:
        return model.amps(word)
    except ValueError as error:
        raise DatasheetDataError(str(error)) from error


def agreement_runs(build):
    """Return {(corner, pedestal): (model, transistors)} for every run of the model bench with a pedestal."""
    base = build / "model" / "spec" / "model"
    runs = {}
    for folder in base.glob("*_iped_*"):
        corner, pedestal = folder.name.split("_iped_", 1)
        runs[corner, pedestal] = read_agreement(folder / "agreement.txt")
    if not runs:
        raise DatasheetDataError(f"no run of the model bench with a pedestal under {base}")
    order = {corner: index for index, corner in enumerate(MODEL_CORNERS)}
    return dict(sorted(runs.items(), key=lambda item: (order.get(item[0][0], len(order)), item[0][0],
                                                       amps(item[0][1]))))


def draw_agreement(build, path, commit):
    runs = agreement_runs(build)
    points = np.arange(1, AGREEMENT_POINTS + 1)
    plt = _pyplot()
    figure, (net_axes, error_axes) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True)
    pedestals = list(dict.fromkeys(pedestal for _, pedestal in runs))
    for (corner, pedestal), (model_net, transistors) in runs.items():
        color = dict(zip(MODEL_CORNERS, COLORS)).get(corner, "black")
        style = ["-", "--", ":", "-."][pedestals.index(pedestal) % 4]
        label = f"{corner} {pedestal.replace('u', ' uA')}"
        net_axes.plot(points, transistors, "o", linestyle=style, color=color, markersize=3, linewidth=0.8, label=label)
        net_axes.plot(points, model_net, "x", color=color, markersize=6)
        error_axes.plot(points, model_net - transistors, "o", linestyle=style, color=color, markersize=3, linewidth=0.8)
    for limit in (-AGREEMENT_LIMIT_NA, AGREEMENT_LIMIT_NA):
        error_axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    net_axes.set_yscale("symlog", linthresh=10)
    net_axes.set_ylabel("net current (nA)")
    net_axes.set_title("Model (x) against transistors (o) at the seven strobes and the first dark line")
    net_axes.legend(loc="upper right", fontsize=7, ncol=3)
    error_axes.set_ylabel("model less transistors (nA)")
    error_axes.set_xlabel("point (1 to 7 strobes, 8 first dark line)")
    error_axes.set_xticks(points)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _save(figure, path, "model against transistors with the extracted DAC array, signoff sim model", commit)


DRAWINGS = {
    "dac": draw_dac,
    "residual": draw_residual,
    "loop_gain": draw_loop_gain,
    "noise": draw_noise,
    "linearity": draw_linearity,
    "calibration": draw_calibration,
    "agreement": draw_agreement,
    "gain": draw_gain,
}


def draw(build, doc_root):
    """Draw every picture, and return the names that could not be drawn."""
    commit_file = build / "commit.txt"
    if not commit_file.is_file():
        raise SystemExit(f"datasheet: no {commit_file}; simulate first")
    commit = commit_file.read_text().strip()
    failed = []
    for name, drawing in DRAWINGS.items():
        log(f"drawing {name}")
        try:
            drawing(build, doc_root / PICTURES[name], commit)
        except DatasheetDataError as error:
            log(f"error: {name}: {error}")
            failed.append(name)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot-only", action="store_true", help="redraw from an existing build folder")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "datasheet", help="run folder")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="folder that holds doc/ for the pictures")
    parser.add_argument("--cores", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("--bank-noise", type=pathlib.Path, help="draw only the bank's noise curve from this bank_noise run folder")
    parser.add_argument("--run", default=None, help="name of the run that made the bank_noise folder, such as 'CI 1c1a21f'")
    args = parser.parse_args(argv)
    build = args.build.resolve()

    if args.bank_noise:
        run = args.run or f"signoff sim of commit {commit_label()}"
        draw_bank_noise(args.bank_noise.resolve(), args.root.resolve() / "doc" / "datasheet_bank_noise.png", run)
        return 0

    failed_runs = []
    if args.plot_only:
        log(f"redrawing from {build}")
    else:
        failed_runs = simulate(build, args.cores, args.signoff)
    failed_pictures = draw(build, args.root.resolve())

    if failed_runs:
        log(f"error: signoff sim ended with an error or a missed row for {', '.join(failed_runs)}; see their logs in {build}")
    if failed_pictures:
        log(f"error: not drawn: {', '.join(failed_pictures)}")
    if failed_runs or failed_pictures:
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
