"""Calibration logic build and d_cosim port order"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "enkor_cal.sv"
BANK_SOURCE = ROOT / "rtl" / "enkor_bank_cal.sv"
HARNESS = ROOT / "bench" / "cal_logic.spice"
BANK_HARNESS = ROOT / "bench" / "bank_cal_logic.spice"
COSIM = ROOT / "bench" / "bank_cal_cosim.sv"


def compile_rtl(source, output, top="enkor_cal", extra=()):
    return subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(output), str(source), *map(str, extra)],
        capture_output=True,
        text=True,
    )


def width_bound(text, columns):
    """Evaluate a port bound such as 7*COLUMNS-1."""
    expression = text.replace("COLUMNS", str(columns)).replace(" ", "")
    if not re.fullmatch(r"[0-9*+-]+", expression):
        raise ValueError(f"port bound {text!r} is not a plain expression")
    return eval(expression)


def module_bits(text, module="enkor_cal", columns=1):
    """Expand the ANSI port list into bit names, inputs first, MSB first."""
    header = re.search(rf"module\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if header is None:
        raise ValueError(f"no {module} module header")
    bits = {"input": [], "output": []}
    for match in re.finditer(
        r"(input|output)\s+logic\s*(?:\[([^:\]]+):([^\]]+)\])?\s*(\w+)", header.group(1)
    ):
        direction, msb, lsb, name = match.groups()
        high, low = (0, 0) if msb is None else (width_bound(msb, columns), width_bound(lsb, columns))
        if high == low:
            # One bit, as the one column's cmp and cal_range
            bits[direction].append(name)
        else:
            step = -1 if high >= low else 1
            for i in range(high, low + step, step):
                bits[direction].append(f"{name}{i}")
    return bits["input"], bits["output"]


def harness_bits(text):
    """Read the d_cosim instance's input and output vectors."""
    joined = re.sub(r"\n\+", " ", text)
    line = next((l for l in joined.splitlines() if l.lower().endswith(" cal_rtl")), None)
    if line is None:
        raise ValueError("no d_cosim instance of cal_rtl")
    vectors = re.findall(r"\[([^\]]*)\]", line)
    if len(vectors) != 2:
        raise ValueError("d_cosim instance needs one input and one output vector")
    strip = lambda names: [n[:-2] if n.endswith("_d") else n for n in names.split()]
    return strip(vectors[0]), strip(vectors[1])


def port_mismatches(module_text, harness_text, module="enkor_cal", columns=1):
    module_in, module_out = module_bits(module_text, module, columns)
    harness_in, harness_out = harness_bits(harness_text)
    mismatches = []
    for kind, expected, found in (
        ("input", module_in, harness_in),
        ("output", module_out, harness_out),
    ):
        if len(expected) != len(found):
            mismatches.append(f"{kind}: {len(found)} bits against {len(expected)}")
        for position, (want, have) in enumerate(zip(expected, found)):
            if want != have:
                mismatches.append(f"{kind} {position}: {have} where {want} belongs")
    return mismatches


def test_rtl_compiles(icarus, tmp_path):
    print("compiling rtl/enkor_cal.sv with iverilog -g2012")
    result = compile_rtl(SOURCE, tmp_path / "enkor_cal.vvp")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "enkor_cal.vvp").stat().st_size > 0


def test_garbled_rtl_fails(icarus, tmp_path):
    print("compiling a copy with its endmodule removed")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(SOURCE.read_text().replace("endmodule", ""))
    result = compile_rtl(garbled, tmp_path / "garbled.vvp")
    assert result.returncode != 0


def test_harness_port_order():
    print("matching the d_cosim vectors against the module ports")
    module_in, module_out = module_bits(SOURCE.read_text())
    assert module_in == ["clk", "rst_n", "cal_start", "line_start", "gain_low", "cmp"]
    assert len(module_out) == 25
    assert module_out[:3] == ["rst", "cmp_clk", "t6"]
    assert module_out[13:17] == ["h", "g", "bias_settle", "code6"]
    assert module_out[-2:] == ["cal_done", "cal_range"]
    assert port_mismatches(SOURCE.read_text(), HARNESS.read_text()) == []


def test_bank_rtl_compiles(icarus, tmp_path):
    print("compiling rtl/enkor_bank_cal.sv with rtl/enkor_cal.sv")
    result = compile_rtl(BANK_SOURCE, tmp_path / "enkor_bank_cal.vvp", "enkor_bank_cal", [SOURCE])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "enkor_bank_cal.vvp").stat().st_size > 0


def test_bank_ports_match_the_sequencer():
    print("matching enkor_bank_cal's ports against enkor_cal's at eight columns")
    assert module_bits(BANK_SOURCE.read_text(), "enkor_bank_cal", 8) == module_bits(SOURCE.read_text(), "enkor_cal", 8)


def test_bank_harness_port_order():
    print("matching the bank harness's d_cosim vectors against enkor_bank_cal's ports")
    module_in, module_out = module_bits(BANK_SOURCE.read_text(), "enkor_bank_cal", 8)
    assert len(module_in) == 13 and module_in[5] == "cmp7"
    assert len(module_out) == 158
    assert port_mismatches(BANK_SOURCE.read_text(), BANK_HARNESS.read_text(), "enkor_bank_cal", 8) == []


def cosim_bits(text):
    """Bits of bank_cal_cosim named as enkor_bank_cal's: t_3 bit 2 is t23."""
    widths = {"t": 7, "b": 4, "code": 7}
    module_in, module_out = module_bits(text, "bank_cal_cosim", 8)
    renamed = []
    for bit in module_out:
        base, _, rest = bit.partition("_")
        if base in widths and rest[:1].isdigit():
            column, index = int(rest[0]), int(rest[1:])
            renamed.append(f"{base}{widths[base] * column + index}")
        else:
            renamed.append(bit)
    return module_in, renamed


def test_cosim_wrapper_keeps_the_bit_order(icarus, tmp_path):
    print("compiling bench/bank_cal_cosim.sv and matching its bits against enkor_bank_cal's")
    result = compile_rtl(COSIM, tmp_path / "bank_cal_cosim.vvp", "bank_cal_cosim", [BANK_SOURCE, SOURCE])
    assert result.returncode == 0, result.stderr
    assert cosim_bits(COSIM.read_text()) == module_bits(BANK_SOURCE.read_text(), "enkor_bank_cal", 8)


def test_cosim_ports_fit_the_shim():
    print("checking that no port of bench/bank_cal_cosim.sv is wider than 32 bits")
    header = re.search(r"module\s+bank_cal_cosim\s*\((.*?)\);", COSIM.read_text(), re.S).group(1)
    widths = [int(msb) - int(lsb) + 1 for msb, lsb in re.findall(r"\[(\d+):(\d+)\]", header)]
    assert widths and max(widths) <= 32


def test_bank_harness_maps_columns():
    print("reading which harness port each of column 3's bits drives")
    text = BANK_HARNESS.read_text()
    assert re.search(r"(?m)^Rt21 t21_a T0_3 1k$", text)
    assert re.search(r"(?m)^Rt27 t27_a T6_3 1k$", text)
    assert re.search(r"(?m)^Rb12 b12_a B0_3 1k$", text)
    assert re.search(r"(?m)^Rcode27 code27_a CODE6_3 1k$", text)
    assert re.search(r"(?m)^Rcal_range3 cal_range3_a CAL_RANGE3 1k$", text)
    assert "build/rtl/bank_cal_cosim.vvp" in text


def test_swapped_harness_ports_are_caught():
    print("swapping t6 and t5 in a copy of the harness")
    text = HARNESS.read_text()
    swapped = text.replace("t6_d t5_d", "t5_d t6_d", 1)
    assert swapped != text
    mismatches = port_mismatches(SOURCE.read_text(), swapped)
    assert len(mismatches) == 2
    print("swapping two inputs in a copy of the harness")
    swapped = text.replace(
        "alogic [clk_d rst_n_d cal_start_d line_start_d",
        "alogic [clk_d rst_n_d line_start_d cal_start_d",
    )
    assert swapped != text
    assert len(port_mismatches(SOURCE.read_text(), swapped)) == 2


def test_missing_harness_instance_fails():
    print("reading a harness without its d_cosim instance")
    text = "\n".join(
        l for l in HARNESS.read_text().splitlines() if "cal_rtl" not in l
    )
    with pytest.raises(ValueError):
        harness_bits(text)
