"""Tables of the bank's calibration on transistors"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bank_calibration_table as tables  # noqa: E402


def write_logs(folder, transistor_lines, model_lines, corner="tt"):
    calibration = folder / "transistors" / "spec" / "bank_calibration" / corner
    model = folder / "model" / "spec" / "bank_model" / corner
    calibration.mkdir(parents=True)
    model.mkdir(parents=True)
    (calibration / "run.log").write_text("".join(f"{line}\n" for line in transistor_lines))
    (model / "command.log").write_text("".join(f"{line}\n" for line in model_lines))


def test_figures_are_read(tmp_path):
    print("reading figures from a run log with ngspice's own lines around them")
    log = tmp_path / "run.log"
    log.write_text("Note: simulation\ncode_3 = 9.200000e+01\nresidual_na = 4.5\nsignal_na_3 = nan-ish\n")
    assert tables.figures(log) == {"code_3": 92.0, "residual_na": 4.5}


def test_missing_log_fails(tmp_path):
    print("reading a log that the run never wrote")
    with pytest.raises(SystemExit):
        tables.figures(tmp_path / "run.log")


def test_missing_figures_read_no_value():
    print("formatting a column whose figures are missing")
    table = tables.corner_table({"code_0": 20.0, "residual_na_0": 1.234}, {"code_0": 20.0})
    lines = table.splitlines()
    assert lines[2].startswith("| 0 | 0.200 | 20 | 20 | 1.23 | no value | no value |")
    assert "| 1 | 0.771 | no value | no value | no value | no value | no value |" in lines[3]


def test_whole_table(tmp_path):
    print("typing out the table of one corner from two small logs")
    transistor = ["cal_done = 1", "residual_na = 4.2", "col_max_v = 2.9"]
    transistor += [f"code_{column} = {20 + column}" for column in range(8)]
    transistor += [f"residual_na_{column} = 1.5" for column in range(8)]
    transistor += [f"signal_na_{column} = 0.99" for column in range(8)]
    transistor += [f"cal_range_{column} = 0" for column in range(8)]
    model = [f"code_{column} = {20 + column + (column == 5)}" for column in range(8)]
    write_logs(tmp_path, transistor, model)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bank_calibration_table.py"),
                           str(tmp_path / "transistors"), str(tmp_path / "model"), "--corners", "tt",
                           "--commit", "abc1234", "--date", "2026-12-26"], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "commit abc1234" in done.stdout
    assert "1 of 8 codes apart from the model's" in done.stdout
    assert "| 5 | 1.057 | 25 | 26 | 1.50 | 0.9900 | 0 |" in done.stdout
