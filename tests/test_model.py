"""Model bench: DAC table, linearity, trace reading and the replay deck"""

import pytest

from measure import model

NOMINAL = {"i_zero": 0.0, "i_half": 5e-9}
NOMINAL.update({f"i_line{k}": 160e-9 for k in range(7)})
NOMINAL.update({"i_line7": 80e-9, "i_line8": 40e-9, "i_line9": 20e-9, "i_line10": 10e-9})

def test_code_lines_decode_thermometer_over_binary():
    print("decoding codes 0, 15, 63, 64 and 127")
    assert model.code_lines(0) == []
    assert model.code_lines(15) == ["b0", "b1", "b2", "b3"]
    assert model.code_lines(63) == ["t0", "t1", "t2", "b0", "b1", "b2", "b3"]
    assert model.code_lines(64) == ["t0", "t1", "t2", "t3"]
    assert len(model.code_lines(127)) == 11
    with pytest.raises(ValueError):
        model.code_lines(128)


def test_superposition_finds_a_whole_code_off_its_lines():
    print("superposition of a nominal table, then code 64 simulated 2 nA high")
    table = dict(NOMINAL, i_code63=630e-9, i_code64=640e-9, i_code127=1270e-9)
    assert model.superposition_error(table) == pytest.approx(0.0, abs=1e-15)
    table["i_code64"] = 642e-9
    assert model.superposition_error(table) == pytest.approx(2e-9)


def test_linearity_of_a_known_transfer():
    print("ideal transfer, then codes 64 and 65 high, then low, then short and falling ones")
    ideal = [10e-9 * k for k in range(128)]
    dnl, inl, lsb = model.linearity(ideal)
    assert lsb == pytest.approx(10e-9)
    assert dnl == pytest.approx(0.0, abs=1e-9) and inl == pytest.approx(0.0, abs=1e-9)
    bent = list(ideal)
    bent[64] += 15e-9
    bent[65] += 10e-9
    dnl, inl, _ = model.linearity(bent)
    assert dnl == pytest.approx(1.5) and inl == pytest.approx(1.5)
    bent = list(ideal)
    bent[64] -= 15e-9
    bent[65] -= 10e-9
    dnl, inl, _ = model.linearity(bent)
    assert dnl == pytest.approx(-1.5) and inl == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        model.linearity(ideal[:127])
    with pytest.raises(ValueError):
        model.linearity(ideal[::-1])


def test_trace_is_read_and_a_short_one_fails(case):
    print("reading a trace of seven strobes, then one with six and one unfinished")
    trace = case("model/trace.txt")
    edges, strobes, final = model.parse_trace(trace)
    assert [strobe["code"] for strobe in strobes] == [64, 32, 48, 56, 60, 62, 63]
    assert strobes[1]["net"] == pytest.approx(3.1e-07) and strobes[0]["cmp"] == 0
    assert final["code"] == 63 and final["net"] == pytest.approx(-1.5e-09)
    assert ("t", 15) == edges[2][1:]
    with pytest.raises(ValueError):
        model.parse_trace(trace.replace("strobe 7 912501.0 63 3.5e-09 1.4 1\n", ""))
    with pytest.raises(ValueError):
        model.parse_trace(trace.replace("final 967500.0 63 -1.5e-09 1 0", "final 967500.0 63 -1.5e-09 0 0"))
    with pytest.raises(ValueError):
        model.parse_trace(trace + "final 967500.0 63 -1.5e-09 1 0\n")


def test_line_sources_follow_the_edges_with_the_logic_delay():
    print("bus edges split into lines, delayed by 3 ns, strobe led by a breakpoint")
    edges = [(2500.0, "rst", 1), (152500.0, "t", 15), (162500.0, "rst", 0), (252500.0, "cmp_clk", 1)]
    text = model.line_sources(edges)
    assert "Vrst_logic rst_logic 0 PWL(0 0 2503.000n {0*vddd} 2508.000n {1*vddd} 162503.000n {1*vddd} 162508.000n {0*vddd})" in text
    assert "Vt3_logic t3_logic 0 PWL(0 0 152503.000n {0*vddd} 152508.000n {1*vddd})" in text
    assert "Vt4_logic t4_logic 0 PWL(0 0)" in text
    assert "252453.000n {0*vddd} 252503.000n {0*vddd} 252508.000n {1*vddd}" in text
    assert "Rh_logic h_logic h 1k" in text
    with pytest.raises(ValueError):
        model.line_sources([(1.0, "clk", 1)])


def test_core_opens_onto_the_bench_nets():
    print("opening enkor_core and its column to the top level")
    core = (model.ROOT / "ip" / "enkor_core.spice").read_text()
    column = (model.ROOT / "ip" / "enkor_column.spice").read_text()
    text = model.open_core(core, column)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Xdac"].startswith("Xdac col core_ifeed core_cg_t6")
    assert lines["Xdac"].endswith("vssa dac_array")
    assert lines["XCref"] == "XCref vref vssa cap_cmim w=57.7u l=57.7u"
    assert lines["Cwire_col"] == "Cwire_col col vssa 150f"
    assert lines["Xreference"] == "Xreference core_ifeed core_vcas vdda vssa reference"
    assert lines["Xtap"].startswith("Xtap ibias core_pgate core_ifeed core_ibota core_ibbuf")
    assert "Xcolumn" not in lines
    with pytest.raises(ValueError):
        model.open_core(".subckt enkor_core COL OUT\nR1 COL OUT 1\n.ends\n", column)
    with pytest.raises(ValueError):
        model.open_core(core, ".subckt enkor_column COL OUT\nR1 COL OUT 1\n.ends\n")


def test_transistor_net_takes_the_array_charging_current_off_the_sink():
    print("net current with the column rising and falling, and agreement both ways")
    values = {"pixel_less_pin_na_1": 564.16, "col_slope_1": 18.7e3}
    assert model.transistor_net(values, 0.1e-12, 1) == pytest.approx(564.16 + 1.87)
    values["col_slope_1"] = -18.7e3
    assert model.transistor_net(values, 0.1e-12, 1) == pytest.approx(564.16 - 1.87)
    strobes = [{"net": 1e-9 * k} for k in range(7)]
    final = {"net": 0.0}
    measured = {f"pixel_less_pin_na_{k}": k - 1.0 for k in range(1, 8)}
    measured.update({f"col_slope_{k}": 0.0 for k in range(1, 9)})
    measured["pixel_less_pin_na_8"] = 1.5
    assert model.agreement(strobes, final, measured, 0.0)[0] == pytest.approx(1.5)
    measured["pixel_less_pin_na_8"] = -1.5
    measured["pixel_less_pin_na_3"] = 4.0
    assert model.agreement(strobes, final, measured, 0.0)[0] == pytest.approx(2.0)


def replay_deck(tmp_path):
    return model.compose(model.BENCH / "model_replay.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                         extra=".param t_stop = 1e-3\n")


def test_pedestal_goes_into_the_replay_deck(tmp_path):
    print("setting 1.2u and 0.2u on the composed replay deck")
    deck = replay_deck(tmp_path)
    for pedestal in ("1.2u", "0.2u"):
        replay = model.set_pedestal(deck, pedestal)
        assert [line for line in replay.splitlines() if line.startswith(".param iped")] == [f".param iped={pedestal}"]
        assert replay == deck.replace(".param iped=0.635u\n", f".param iped={pedestal}\n")


def test_replay_deck_without_its_pedestal_line_fails(tmp_path):
    print("replay deck with the .param iped line taken out")
    deck = replay_deck(tmp_path).replace(".param iped=0.635u\n", "")
    with pytest.raises(ValueError, match="on 0 .param lines"):
        model.set_pedestal(deck, "1.2u")


@pytest.mark.parametrize("line, why", [
    (".param iped = 0.635u", "spaces around the equals sign"),
    (".PARAM IPED=0.635u", "capitals"),
    (".param iped=0.635u isig=1n", "a second parameter after it"),
    (".param isig=1n iped=0.635u", "a second parameter before it"),
    ("  .param iped=0.635u", "indented"),
])
def test_replay_deck_with_its_pedestal_line_written_differently_fails(tmp_path, line, why):
    print(f"replay deck with the pedestal line written with {why}")
    deck = replay_deck(tmp_path).replace(".param iped=0.635u\n", line + "\n")
    with pytest.raises(ValueError, match="not as .param iped=VALUE"):
        model.set_pedestal(deck, "1.2u")


def test_replay_deck_with_two_pedestal_lines_fails(tmp_path):
    print("replay deck that sets iped twice")
    deck = replay_deck(tmp_path)
    for second in (".param iped=0.635u\n", ".param iped=1.2u\n", ".param  iped=0.2u\n"):
        with pytest.raises(ValueError, match="on 2 .param lines"):
            model.set_pedestal(deck + second, "1.2u")


def test_pedestal_that_is_no_current_fails(tmp_path):
    print("pedestal word that does not read as a current")
    with pytest.raises(ValueError):
        model.set_pedestal(replay_deck(tmp_path), "lots")


def test_model_calibrates_and_sweeps_at_nominal_parameters(icarus, tmp_path):
    print("building the model with enkor_cal and running it at nominal parameters")
    binary = model.build_model(tmp_path)
    empty = tmp_path / "nominal.txt"
    empty.write_text("")
    edges, strobes, final = model.parse_trace(model.run_model(binary, empty, "+iped=6.35e-7"))
    assert [strobe["code"] for strobe in strobes] == [64, 32, 48, 56, 60, 62, 63]
    assert [strobe["cmp"] for strobe in strobes] == [0, 1, 1, 1, 1, 1, 1]
    # pedestal less the 1.5 nA leak at VREF, less 630 nA and H
    assert final["code"] == 63 and final["net"] * 1e9 == pytest.approx(-1.5, abs=1e-3)
    codes = [line.split() for line in model.run_model(binary, empty, "+mode=codes").splitlines()
             if line.startswith("code ")]
    assert [float(fields[2]) for fields in codes[:3]] == pytest.approx([0.0, 10e-9, 20e-9])
    assert float(codes[127][2]) == pytest.approx(1.27e-6)


def test_model_reads_a_corner_and_refuses_a_bad_file(icarus, tmp_path):
    print("a slower feedback capacitor halves the first ramp; an unknown name stops the model")
    binary = model.build_model(tmp_path)
    parameters = tmp_path / "corner.txt"
    parameters.write_text("c_f 2.0e-11\n")
    empty = tmp_path / "nominal.txt"
    empty.write_text("")
    _, nominal, _ = model.parse_trace(model.run_model(binary, empty, "+iped=6.35e-7"))
    _, slow, _ = model.parse_trace(model.run_model(binary, parameters, "+iped=6.35e-7"))
    assert 1.5 - slow[0]["int"] == pytest.approx((1.5 - nominal[0]["int"]) / 2, rel=1e-6)
    parameters.write_text("c_feedback 1e-11\n")
    with pytest.raises(RuntimeError):
        model.run_model(binary, parameters, "+iped=6.35e-7")
