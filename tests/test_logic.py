"""Logic bench and reset test of enkor_cal in Icarus"""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic

ROOT = Path(__file__).resolve().parents[1]
LOGIC_BUGS = [
    ("cal_start_level.patch", "failures"),
    ("rst_idle_low.patch", "failures"),
    ("line_without_start.patch", "failures"),
    ("h_on_second_search.patch", "failures"),
    ("cal_range_unreset.patch", "unknown_outputs"),
    ("g_follows_gain_low.patch", "failures"),
    ("bias_settle_held.patch", "failures"),
]


def copy_project(target):
    for folder in ("rtl", "model", "bench/logic"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def patched_copy(target, patch):
    """Copy the logic and its benches and apply one deliberate bug from tests/cases."""
    copy = copy_project(target)
    applied = subprocess.run(
        ["git", "apply", str(ROOT / "tests" / "cases" / patch)],
        cwd=copy, capture_output=True, text=True,
    )
    assert applied.returncode == 0, applied.stderr
    assert (copy / "rtl" / "enkor_cal.sv").read_text() != (ROOT / "rtl" / "enkor_cal.sv").read_text()
    return copy


BANK_BUGS = [
    ("cmp_steers_neighbour.patch", "failures"),
    ("cal_range_unreset.patch", "unknown_outputs"),
    ("h_on_second_search.patch", "failures"),
]


@pytest.mark.parametrize("size", ["channel", "bank"])
def test_logic_passes(icarus, tmp_path, size):
    print(f"running the {size}'s logic bench and reset test on rtl/enkor_cal.sv")
    figures = logic.run(ROOT, tmp_path, size)
    print(figures)
    assert figures == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("patch, figure", LOGIC_BUGS)
def test_planted_logic_bug_is_caught(icarus, tmp_path, patch, figure):
    print(f"applying tests/cases/{patch} to a copy")
    copy = patched_copy(tmp_path / "copy", patch)

    figures = logic.run(copy, tmp_path / "work")
    print(figures)
    assert figures[figure] > 0


@pytest.mark.parametrize("patch, figure", BANK_BUGS)
def test_planted_logic_bug_is_caught_in_the_bank(icarus, tmp_path, patch, figure):
    print(f"applying tests/cases/{patch} to a copy and running the bank's benches")
    copy = patched_copy(tmp_path / "copy", patch)

    figures = logic.run(copy, tmp_path / "work", "bank")
    print(figures)
    assert figures[figure] > 0


def test_neighbour_bug_needs_the_bank(icarus, tmp_path):
    print("applying tests/cases/cmp_steers_neighbour.patch and running the channel's benches")
    copy = patched_copy(tmp_path / "copy", "cmp_steers_neighbour.patch")

    figures = logic.run(copy, tmp_path / "work", "channel")
    print(figures)
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_unknown_size_fails(tmp_path):
    print("asking for a size that has no benches")
    with pytest.raises(KeyError):
        logic.run(ROOT, tmp_path, "columns16")


def test_compile_error_fails(icarus, tmp_path):
    print("compiling a copy whose logic does not parse")
    copy = copy_project(tmp_path / "copy")
    source = copy / "rtl" / "enkor_cal.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog"):
        logic.run(copy, tmp_path / "work")


def test_simulator_error_fails(icarus, tmp_path):
    print("running a copy of the bench whose time-out fires at once")
    copy = copy_project(tmp_path / "copy")
    bench = copy / "bench" / "logic" / "enkor_logic_bench.sv"
    text = bench.read_text()
    assert "#(1e8) $fatal" in text
    bench.write_text(text.replace("#(1e8) $fatal", "#(1e3) $fatal"))
    with pytest.raises(RuntimeError, match="vvp exited"):
        logic.run(copy, tmp_path / "work")


@pytest.mark.parametrize("text", [
    "",
    "failures = x\n",
    "failures =\n",
    "failures = -1\n",
    "failures = 2 of 3\n",
    "failures = 0\nfailures = 0\n",
    "FAIL a\nfailures = 0\n",
    "failures = 2\nFAIL a\n",
])
def test_missing_doubled_or_garbled_failures(text):
    print(f"reading a garbled bench output: {text!r}")
    with pytest.raises(ValueError):
        logic.failures(text)


@pytest.mark.parametrize("text", ["", "unknown_outputs = 1.5\n", "unknown_outputs = 0\nunknown_outputs = 3\n"])
def test_missing_doubled_or_garbled_unknown_outputs(text):
    print(f"reading a garbled reset test output: {text!r}")
    with pytest.raises(ValueError):
        logic.count(text, "unknown_outputs")


def test_counts_are_read():
    print("reading counts from known outputs")
    assert logic.failures("FAIL a: b at 1.0 us\nFAIL c: d at 2.0 us\nfailures = 2\n") == 2
    assert logic.count("reset test: 528 checks\nunknown_outputs = 0\n", "unknown_outputs") == 0
