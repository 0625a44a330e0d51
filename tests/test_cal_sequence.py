"""Sequence cases of enkor_cal in Icarus (review cases C2, C3, C4)

The bench tests/rtl/enkor_cal_cases.sv drives the logic with a behavioural
comparator and prints "failures = N". Each deliberate test bug under
tests/faults/ is applied to a copy of the project and must be caught.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "enkor_cal_cases.sv"
LOGIC_BUGS = ["cal_start_level.patch", "rst_idle_low.patch", "line_without_start.patch"]


def failures(text):
    """Read the bench's failure count; a run without the line fails."""
    found = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(found) != 1:
        raise ValueError("the bench printed no single failure count")
    return int(found[0])


def run_cases(rtl, work):
    binary = work / "cases.vvp"
    built = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(rtl)],
        capture_output=True, text=True,
    )
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout


def test_cases_pass_on_the_logic(icarus, tmp_path):
    print("running the sequence cases on rtl/enkor_cal.sv")
    out = run_cases(ROOT / "rtl" / "enkor_cal.sv", tmp_path)
    print(out)
    assert failures(out) == 0


@pytest.mark.parametrize("patch", LOGIC_BUGS)
def test_planted_logic_bug_is_caught(icarus, tmp_path, patch):
    print(f"applying tests/faults/{patch} to a copy of rtl/")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(
        ["git", "apply", str(ROOT / "tests" / "faults" / patch)],
        cwd=copy, capture_output=True, text=True,
    )
    assert applied.returncode == 0, applied.stderr
    assert (copy / "rtl" / "enkor_cal.sv").read_text() != (ROOT / "rtl" / "enkor_cal.sv").read_text()
    out = run_cases(copy / "rtl" / "enkor_cal.sv", tmp_path)
    assert failures(out) > 0


def test_missing_or_garbled_count_fails():
    print("reading outputs with no count, a garbled count and two counts")
    for text in ("", "failures = x\n", "failures = 0\nfailures = 0\n"):
        with pytest.raises(ValueError):
            failures(text)
    assert failures("FAIL a\nfailures = 3\n") == 3
