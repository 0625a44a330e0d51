"""tools/merge_parallel.py on small netlists written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_parallel  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B G VSSA
X0 A G B VSSA sg13_hv_nmos ad=0.15p pd=1.1u as=0.24p ps=2u w=0.6u l=10u pre_layout=0
X1 B G A VSSA sg13_hv_nmos ad=0.24p pd=2u as=0.15p ps=1.1u w=0.6u l=10u pre_layout=0
X2 A G B VSSA sg13_hv_nmos ad=0.15p pd=1.1u as=0.15p ps=1.1u w=0.6u l=10u pre_layout=0
X3 A B B VSSA sg13_hv_nmos ad=0.15p pd=1.1u as=0.15p ps=1.1u w=0.6u l=10u pre_layout=0
X4 A G B VSSA sg13_hv_nmos ad=0.15p pd=1.1u as=0.15p ps=1.1u w=0.6u l=2u pre_layout=0
X5 A VSSA cap_cmim l=40.8u w=81.6u
C0 A B 1.5e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    out, before, after = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (5, 3)
    merged = devices(out)
    assert set(merged) == {"X0", "X3", "X4", "X5"}
    p = params(merged["X0"])
    assert p["ng"] == "3"
    assert float(p["w"]) == pytest.approx(1.8e-6)
    # X1 is written with drain and source the other way round: its junctions follow its nets
    assert float(p["ad"]) + float(p["as"]) == pytest.approx((0.39 + 0.39 + 0.3) * 1e-12)
    assert float(p["ad"]) == pytest.approx(0.45e-12) or float(p["as"]) == pytest.approx(0.45e-12)


def test_other_gate_or_length_stays_apart():
    out, _, _ = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    merged = devices(out)
    assert params(merged["X3"])["ng"] == "1"
    assert params(merged["X4"])["l"] == "2u"


def test_capacitors_are_copied():
    out, _, _ = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    assert "C0 A B 1.5e-15\n" in out
    assert "X5 A VSSA cap_cmim l=40.8u w=81.6u\n" in out


def test_unparsed_parameter_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 A G B VSSA sg13_hv_nmos w=0.6u l=10u stray\n"])


def test_continuation_lines_fail(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("X0 A G B VSSA sg13_hv_nmos\n+ w=0.6u l=10u\n")
    with pytest.raises(SystemExit):
        merge_parallel.main([str(source), "--output", str(tmp_path / "out.spice")])
