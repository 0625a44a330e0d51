"""Datasheet readers and curve figures"""

import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

def codes_text(currents, header=False):
    lines = ["code current_A"] if header else []
    lines += [f"{code} {current:.9e}" for code, current in enumerate(currents)]
    return "\n".join(lines) + "\n"


def ideal_currents(lsb=10e-9, offset=0.1e-9):
    return offset + lsb * np.arange(128)


def write(path, text):
    path.write_text(text)
    return path


# wrdata files

def test_wrdata_columns_by_name(tmp_path, case):
    print("loop gain file read by column name")
    loop = case("datasheet/loop_gain.txt")
    data = datasheet.read_wrdata(write(tmp_path / "loop_gain.txt", loop), datasheet.LOOP_COLUMNS)
    assert list(data) == datasheet.LOOP_COLUMNS
    assert data["frequency"] == pytest.approx([100.0, 1000.0, 10000.0])
    assert data["gain_reset"][1] == pytest.approx(60.0)
    assert data["phase_integrate"][2] == pytest.approx(-90.0)
    assert data["gain_low"][1] == pytest.approx(56.0)


@pytest.mark.parametrize("change, why", [
    (lambda loop: "", "empty"),
    (lambda loop: "\n\n", "blank lines only"),
    (lambda loop: loop.splitlines()[0] + "\n", "names and no data"),
    (lambda loop: loop.replace("gain_reset", "gain_other"), "other column names"),
    (lambda loop: loop.replace("frequency     ", ""), "no scale name"),
    (lambda loop: loop.replace(" -9.200000e+01", ""), "short row"),
    (lambda loop: loop.replace("3.000000e+01", "3.0e+01 7.0"), "long row"),
    (lambda loop: loop.replace("5.000000e+01", "fifty"), "a word"),
    (lambda loop: loop.replace("5.000000e+01", "nan"), "not a number"),
    (lambda loop: loop.replace("1.000000e+04", "1.000000e+02"), "scale that does not increase"),
    (lambda loop: "\n".join(loop.splitlines()[:2]) + "\n", "one row"),
])
def test_wrdata_garbled_fails(tmp_path, case, change, why):
    print(f"garbled loop gain file: {why}")
    text = change(case("datasheet/loop_gain.txt"))
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_wrdata(write(tmp_path / "loop_gain.txt", text), datasheet.LOOP_COLUMNS)


def test_wrdata_missing_fails(tmp_path):
    print("missing wrdata file")
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_wrdata(tmp_path / "absent.txt", datasheet.NOISE_COLUMNS)


def test_waveform_columns_and_code(tmp_path):
    print("calibration waveforms and the code read from their bits")
    names = datasheet.WAVE_COLUMNS
    rows = []
    for step, code in enumerate((0, 64, 96, 80, 127)):
        bits = [1.2 * ((code >> bit) & 1) for bit in range(6, -1, -1)]
        rows.append([step * 1e-6, 1.5, 2.2, 1.5, 1.2] + bits)
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)
    waves = datasheet.read_wrdata(write(tmp_path / "calibration_waves.txt", text), names)
    assert list(datasheet.code_trace(waves)) == [0, 64, 96, 80, 127]


# model bench files

@pytest.mark.parametrize("header", [False, True])
def test_codes(tmp_path, header):
    print(f"DAC transfer of 128 codes, name line {header}")
    currents = ideal_currents()
    read = datasheet.read_codes(write(tmp_path / "codes.txt", codes_text(currents, header)))
    assert read == pytest.approx(currents)


@pytest.mark.parametrize("change, why", [
    (lambda lines: lines[:-1], "127 codes"),
    (lambda lines: lines + ["128 1.28e-06"], "129 codes"),
    (lambda lines: [lines[1], lines[0]] + lines[2:], "codes out of order"),
    (lambda lines: lines[:5] + [lines[4]] + lines[6:], "a code twice"),
    (lambda lines: lines[:5] + ["5.5 5.0e-08"] + lines[6:], "a fractional code"),
    (lambda lines: lines[:5] + ["5 inf"] + lines[6:], "a current that is not finite"),
    (lambda lines: lines[:5] + ["5 5.0e-08 1"] + lines[6:], "three fields"),
    (lambda lines: lines[:5] + ["5 fifty"] + lines[6:], "a word"),
    (lambda lines: ["current_A code"] + lines, "a wrong name line"),
    (lambda lines: [], "empty"),
])
def test_codes_garbled_fails(tmp_path, change, why):
    print(f"garbled codes file: {why}")
    lines = change(codes_text(ideal_currents()).splitlines())
    path = write(tmp_path / "codes.txt", "\n".join(lines) + "\n" * bool(lines))
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_codes(path)


def test_codes_missing_fails(tmp_path):
    print("missing codes file")
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_codes(tmp_path / "codes.txt")


def test_sweep(tmp_path, case):
    print("pedestal sweep")
    sweep = datasheet.read_sweep(write(tmp_path / "sweep.txt", case("datasheet/sweep.txt")))
    assert sweep["pedestal_A"] == pytest.approx([200e-9, 201e-9, 202e-9, 1300e-9])
    assert list(sweep["code"]) == [19, 20, 20, 127]
    assert sweep["residual_A"][1] == pytest.approx(-3.5e-9)
    assert list(sweep["cal_done"]) == [1, 1, 1, 1]
    assert list(sweep["cal_range"]) == [0, 0, 0, 1]


@pytest.mark.parametrize("old, new, why", [
    ("2.020000e-07", "2.000000e-07", "pedestals that do not increase"),
    ("20 -2.5e-09 1 0", "20 -2.5e-09 2 0", "cal_done of 2"),
    ("20 -2.5e-09 1 0", "20 -2.5e-09 1 0.5", "fractional cal_range"),
    ("127 1.2e-08", "128 1.2e-08", "code 128"),
    ("-3.5e-09", "nan", "residual that is not a number"),
    ("-3.5e-09 1 0", "-3.5e-09 1", "four fields"),
    (None, "2.0e-07 19 1.5e-09 1 0\n", "one pedestal"),
    (None, "", "empty"),
])
def test_sweep_garbled_fails(tmp_path, case, old, new, why):
    print(f"garbled sweep file: {why}")
    sweep = case("datasheet/sweep.txt")
    text = new if old is None else sweep.replace(old, new, 1)
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_sweep(write(tmp_path / "sweep.txt", text))


@pytest.mark.parametrize("header", [False, True])
def test_agreement(tmp_path, case, header):
    print(f"model against transistors, name line {header}")
    text = ("point model_nA transistor_nA\n" if header else "") + case("datasheet/agreement.txt")
    model, transistors = datasheet.read_agreement(write(tmp_path / "agreement.txt", text))
    assert model[0] == pytest.approx(612.0)
    assert transistors[-1] == pytest.approx(1.95)
    assert len(model) == len(transistors) == 8


@pytest.mark.parametrize("change, why", [
    (lambda agreement: "\n".join(agreement.splitlines()[:7]) + "\n", "seven points"),
    (lambda agreement: agreement + "9 1.0 1.0\n", "nine points"),
    (lambda agreement: agreement.replace("8 1.7", "9 1.7"), "point 9 in place of 8"),
    (lambda agreement: agreement.replace("-305.0 ", "- "), "a dash for a number"),
    (lambda agreement: agreement.replace("1.7 1.95", "1.7"), "a missing transistor figure"),
    (lambda agreement: "", "empty"),
])
def test_agreement_garbled_fails(tmp_path, case, change, why):
    print(f"garbled agreement file: {why}")
    text = change(case("datasheet/agreement.txt"))
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_agreement(write(tmp_path / "agreement.txt", text))


def test_agreement_runs_by_corner_and_pedestal(tmp_path, case):
    print("agreement runs found by folder, in corner and pedestal order")
    base = tmp_path / "model" / "spec" / "model"
    for name in ("tt", "fast_hot_iped_0.2u", "tt_iped_1.2u", "tt_iped_0.635u"):
        (base / name).mkdir(parents=True)
    for name in ("fast_hot_iped_0.2u", "tt_iped_1.2u", "tt_iped_0.635u"):
        write(base / name / "agreement.txt", case("datasheet/agreement.txt"))
    runs = datasheet.agreement_runs(tmp_path)
    assert list(runs) == [("tt", "0.635u"), ("tt", "1.2u"), ("fast_hot", "0.2u")]


def test_agreement_runs_missing_fails(tmp_path):
    print("no agreement run, or one without its file")
    base = tmp_path / "model" / "spec" / "model"
    (base / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.agreement_runs(tmp_path)
    (base / "tt_iped_0.635u").mkdir()
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.agreement_runs(tmp_path)


def step_log(sample):
    """ngspice log of one dac_step sample, with the step figures as the bench echoes them."""
    lines = ["Circuit: ENKOR DAC steps at the segment boundaries"]
    lines += [f"{datasheet.step_name(code)} = {1.0 + 0.001 * sample + 0.0001 * code:.5f}"
              for code in datasheet.BOUNDARIES]
    lines += ["lsb_na = 9.8095", "ih_na = 4.85432"]
    return "\n".join(lines) + "\n"


def step_runs(folder, samples=datasheet.STEP_SAMPLES, log=step_log):
    for sample in range(1, samples + 1):
        (folder / f"tt_sample_{sample}").mkdir(parents=True)
        write(folder / f"tt_sample_{sample}" / "run.log", log(sample))
    return folder


def test_steps_by_boundary(tmp_path):
    print("boundary steps of 30 dac_step samples")
    steps = datasheet.read_steps(step_runs(tmp_path))
    assert list(steps) == list(datasheet.BOUNDARIES)
    assert datasheet.step_name(64) == "step_lsb"
    assert datasheet.step_name(16) == "step_15_16_lsb"
    assert sorted(steps[64]) == pytest.approx([1.0064 + 0.001 * sample for sample in range(1, 31)])


@pytest.mark.parametrize("samples, log, why", [
    (29, step_log, "29 samples"),
    (30, lambda sample: step_log(sample).replace("step_95_96_lsb", "step_95_97_lsb"), "a boundary missing"),
    (30, lambda sample: step_log(sample) + "step_lsb = 1.1\n", "a boundary twice"),
    (30, lambda sample: re.sub(r"^step_lsb = .*$", "step_lsb = one", step_log(sample), flags=re.M), "a word"),
    (30, lambda sample: re.sub(r"^step_lsb = .*$", "step_lsb = nan", step_log(sample), flags=re.M), "not a number"),
    (30, lambda sample: "", "empty logs"),
])
def test_steps_garbled_fails(tmp_path, samples, log, why):
    print(f"garbled dac_step runs: {why}")
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.read_steps(step_runs(tmp_path, samples, log))


def test_values(tmp_path, case):
    print("run values and one figure of a row")
    (tmp_path / "noise" / "spec").mkdir(parents=True)
    write(tmp_path / "noise" / "spec" / "values.csv", case("datasheet/values.csv"))
    assert datasheet.bench_figure(tmp_path, "noise", "noise") == pytest.approx(0.0344489)
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.bench_figure(tmp_path, "noise", "phase_margin")
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.bench_figure(tmp_path, "stability", "phase_margin")


# figures from the curves

def test_linearity_of_an_ideal_dac():
    print("ideal DAC has no DNL or INL")
    lsb, dnl, inl = datasheet.dac_linearity(ideal_currents())
    assert lsb == pytest.approx(10e-9)
    assert len(dnl) == 127 and len(inl) == 128
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_linearity_of_a_wide_carry():
    print("carry into code 64 half an LSB wide")
    currents = ideal_currents()
    currents[64:] += 5e-9
    lsb, dnl, inl = datasheet.dac_linearity(currents)
    assert lsb == pytest.approx(10e-9 + 5e-9 / 127)
    assert dnl[63] == pytest.approx(15e-9 / lsb - 1)
    assert np.argmax(np.abs(dnl)) == 63
    assert inl[0] == inl[127] == pytest.approx(0, abs=1e-12)


def test_linearity_of_a_falling_dac_fails():
    print("DAC that does not rise")
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.dac_linearity(ideal_currents()[::-1])


def test_crossover_of_a_single_pole():
    print("unity gain and margin of an integrator with a second pole")
    frequency = np.logspace(2, 8, 301)
    loop = 1e6 / (1j * frequency) / (1 + 1j * frequency / 3e6)
    unity, margin = datasheet.crossover(frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))))
    exact = np.sqrt((np.sqrt(1 + 4 * (1e6 / 3e6) ** 2) - 1) / 2) * 3e6
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / 3e6)), abs=0.1)
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.crossover(frequency, np.full_like(frequency, 10.0), np.full_like(frequency, -90.0))


def test_straight_line_window():
    print("straight line fitted inside the window only")
    integrator_out = np.linspace(0.0, 3.0, 301)
    out = np.clip(0.98 * integrator_out + 0.8, 1.0, 2.9)
    slope, offset, deviation = datasheet.straight_line(integrator_out, out, 1.05, 2.85)
    assert slope == pytest.approx(0.98)
    assert offset == pytest.approx(0.8)
    assert np.abs(deviation[(out > 1.05) & (out < 2.85)]).max() < 1e-12
    assert deviation[-1] == pytest.approx(2.9 - (0.98 * 3.0 + 0.8))


def test_pedestal_words():
    print("pedestals named as the runs are")
    assert datasheet.amps("0.635u") == pytest.approx(0.635e-6)
    assert datasheet.amps("200n") == pytest.approx(200e-9)
    with pytest.raises(datasheet.DatasheetDataError):
        datasheet.amps("lots")


def test_readers_import_without_matplotlib():
    print("the script imports without loading matplotlib")
    code = ("import importlib.util, sys\n"
            f"spec = importlib.util.spec_from_file_location('datasheet', {str(SCRIPT)!r})\n"
            "module = importlib.util.module_from_spec(spec)\n"
            "spec.loader.exec_module(module)\n"
            "sys.exit('matplotlib' in sys.modules)\n")
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


def test_plot_only_without_runs_fails(tmp_path):
    print("redraw from an empty build folder")
    done = subprocess.run([sys.executable, str(SCRIPT), "--plot-only", "--build", str(tmp_path / "none"),
                           "--root", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "doc").exists()


def test_plot_only_without_data_fails(tmp_path, case):
    print("redraw with a commit label and no run data")
    (tmp_path / "build").mkdir()
    write(tmp_path / "build" / "commit.txt", case("datasheet/commit.txt"))
    done = subprocess.run([sys.executable, str(SCRIPT), "--plot-only", "--build", str(tmp_path / "build"),
                           "--root", str(tmp_path)], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode != 0
    assert "not drawn: dac, residual, loop_gain, noise, linearity, calibration, agreement, gain" in done.stdout
    assert not (tmp_path / "doc").exists()
