"""Drift bench helpers."""

import pytest

from measure import drift

def test_values_are_read_by_name(case):
    print("reading figures from a known log")
    values = drift.parse_values(case("drift/run.log"), ["net_na", "code"])
    assert values == {"net_na": 2.5, "code": 64.0}


@pytest.mark.parametrize("text", ["", "net_na = \n", "net_na = abc\n", "net_na = nan\n", "net = 2.5\n"])
def test_missing_or_garbled_values_fail(text):
    print(f"reading a garbled log: {text!r}")
    with pytest.raises(ValueError):
        drift.parse_values(text, ["net_na"])


def test_shift_is_the_largest_move_either_way():
    print("checking the shift against the 27 C value in both orders")
    assert drift.shift({27: 1.0, 0: 4.0, 70: -2.5}) == pytest.approx(3.5)
    assert drift.shift({27: 1.0, 0: -2.5, 70: 4.0}) == pytest.approx(3.5)
    assert drift.shift({27: -1.0, 0: 1.0, 70: -1.5}) == pytest.approx(2.0)


def test_shift_needs_its_reference():
    print("checking that a shift without the 27 C value fails")
    with pytest.raises(ValueError):
        drift.shift({0: 1.0, 70: 2.0})
    with pytest.raises(ValueError):
        drift.shift({27: 1.0})


def test_held_code_needs_a_finished_search():
    print("checking the held code")
    assert drift.held_code({"code": 64.0, "cal_done": 1.0, "cal_range": 0.0}) == 64
    for values in (
        {"code": 64.0, "cal_done": 0.0, "cal_range": 0.0},
        {"code": 127.0, "cal_done": 1.0, "cal_range": 1.0},
        {"code": 63.5, "cal_done": 1.0, "cal_range": 0.0},
        {"code": 128.0, "cal_done": 1.0, "cal_range": 0.0},
    ):
        with pytest.raises(ValueError):
            drift.held_code(values)


def test_compose_reads_bench_files_in(tmp_path):
    print("composing the hold deck")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    text = drift.compose(drift.BENCH / "drift_hold.sp", header, netlist, extra=".param code=5\n")
    lines = text.splitlines()
    assert lines[0].startswith("ENKOR")
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert lines[3] == ".param code=5"
    assert ".subckt pixel" in text
    assert f".include {drift.ROOT / 'ip' / 'enkor_core.spice'}" in text


def test_compose_links_the_logic(tmp_path):
    print("composing the calibration deck with the logic linked")
    links = {"$ROOT/build/rtl/enkor_cal.vvp": "./enkor_cal.vvp"}
    text = drift.compose(drift.BENCH / "calibration.sp", tmp_path / "h", tmp_path / "n", links)
    assert "./enkor_cal.vvp" in text
    assert "$ROOT" not in text
