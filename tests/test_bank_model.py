"""Bank model bench: pedestals, reading the column lines and a nominal calibration"""

import subprocess

import pytest

from measure import bank_model

LSB = 10e-9
HALF = 5e-9

# The pixel's 1 GOhm leak at VREF takes 1.5 nA off every pedestal
LEAK = 1.5 / 1e9


def ideal_code(pedestal):
    """Successive approximation on the nominal 10 nA LSB, H off."""
    kept = 0
    for bit in range(6, -1, -1):
        trial = kept | (1 << bit)
        if pedestal - LEAK > trial * LSB:
            kept = trial
    return kept


def test_pedestals_spread_over_the_range_with_neighbours_apart():
    print("eight pedestals, 0.2 to 1.2 uA in equal steps, interleaved over the columns")
    assert len(bank_model.PEDESTALS) == 8
    assert sorted(bank_model.PEDESTALS) == pytest.approx([0.2e-6 + k * 1e-6 / 7 for k in range(8)])
    assert min(bank_model.PEDESTALS) == pytest.approx(0.2e-6) and max(bank_model.PEDESTALS) == pytest.approx(1.2e-6)
    steps = [abs(a - b) for a, b in zip(bank_model.PEDESTALS, bank_model.PEDESTALS[1:])]
    assert min(steps) > 0.4e-6


def test_column_lines_are_read(case):
    print("reading the nominal run's eight column lines and cal_done")
    rows = bank_model.parse_columns(case("bank_model/nominal.txt"))
    assert [row["column"] for row in rows] == list(range(8))
    assert [row["code"] for row in rows] == [19, 76, 34, 91, 48, 105, 62, 119]
    assert rows[2]["net"] == pytest.approx(-3.6429e-9) and rows[2]["pedestal"] == pytest.approx(3.428571e-7)
    values = bank_model.figures(rows)
    assert values["residual_na"] == pytest.approx(4.9286)
    assert values["residual_na_2"] == pytest.approx(-3.6429) and values["code_7"] == 119
    assert values["range_flags"] == 0
    assert bank_model.table(rows).splitlines()[3] == "2 0.3429 34 -3.6429 0"


@pytest.mark.parametrize("old, new, why", [
    ("column 3 9.142857e-07 91 -2.214300e-09 0\n", "", "a column missing"),
    ("column 3 9.142857e-07 91 -2.214300e-09 0\n", "column 3 9.142857e-07 91 -2.214300e-09\n", "a field missing"),
    ("column 3 9.142857e-07 91 -2.214300e-09 0\n", "column 3 9.142857e-07 91 -2.2143e-09 0 1\n", "a field too many"),
    ("column 4 4.857143e-07 48 -7.857000e-10 0\n", "column 4 4.857143e-07 48 -7.857000e-1O 0\n", "a garbled number"),
    ("column 4 4.857143e-07 48 -7.857000e-10 0\n", "column 4 4.857143e-07 x -7.857000e-10 0\n", "an unknown code"),
    ("column 4 4.857143e-07 48 -7.857000e-10 0\n", "column 4 4.857143e-07 48 nan 0\n", "a current that is nan"),
    ("column 4 4.857143e-07 48 -7.857000e-10 0\n", "column 4 4.857143e-07 48 -7.857000e-10 x\n", "an unknown cal_range"),
    ("column 4 4.857143e-07 48 -7.857000e-10 0\n", "column 4 4.857143e-07 128 -7.857000e-10 0\n", "a code past 127"),
    ("column 7 1.200000e-06 119", "column 6 1.200000e-06 119", "a column repeated"),
    ("column 7 1.200000e-06 119", "column 8 1.200000e-06 119", "a column past the bank"),
    ("cal_done 1\n", "cal_done 0\n", "cal_done low"),
    ("cal_done 1\n", "cal_done x\n", "cal_done unknown"),
    ("cal_done 1\n", "", "no cal_done"),
    ("cal_done 1\n", "cal_done 1\ncal_done 1\n", "cal_done twice"),
])
def test_a_bad_column_line_fails(case, old, new, why):
    print(f"bench output with {why}")
    text = case("bank_model/nominal.txt")
    assert old in text
    with pytest.raises(ValueError):
        bank_model.parse_columns(text.replace(old, new))


def test_an_empty_run_fails():
    print("bench output with no lines at all")
    with pytest.raises(ValueError, match="no line for column"):
        bank_model.parse_columns("")


def test_pedestal_list_must_fit_the_bank():
    print("seven pedestals for eight columns")
    with pytest.raises(ValueError):
        bank_model.pedestal_arguments(bank_model.PEDESTALS[:7])


def test_bank_calibrates_at_nominal_parameters(icarus, tmp_path):
    print("building the bank's model bench and calibrating it without a parameter file")
    binary = bank_model.build(tmp_path)
    done = subprocess.run(["vvp", "-n", str(binary), *bank_model.pedestal_arguments(bank_model.PEDESTALS)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = bank_model.parse_columns(done.stdout)
    for row, pedestal in zip(rows, bank_model.PEDESTALS):
        code = ideal_code(pedestal)
        print(f"column {row['column']}: {pedestal * 1e6:.3f} uA, code {row['code']} (ideal {code}), "
              f"residual {row['net'] * 1e9:.3f} nA")
        assert row["pedestal"] == pytest.approx(pedestal, rel=1e-6)
        assert row["code"] == code
        assert row["range"] == 0
        assert abs(row["net"]) <= HALF
        assert row["net"] == pytest.approx(pedestal - LEAK - code * LSB - HALF, abs=1e-12)


def test_bank_model_stops_on_a_missing_pedestal_or_a_bad_file(icarus, tmp_path):
    print("a run with one pedestal left out, then a parameter file with an unknown name")
    binary = bank_model.build(tmp_path)
    arguments = bank_model.pedestal_arguments(bank_model.PEDESTALS)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments[:5], *arguments[6:]],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "no +iped5" in done.stdout + done.stderr
    parameters = tmp_path / "corner.txt"
    parameters.write_text("c_feedback 1e-11\n")
    with pytest.raises(RuntimeError):
        bank_model.calibrate(binary, parameters)


def test_bank_reads_a_corner_file(icarus, tmp_path):
    print("every column loads the same corner: 30 nA more in code 0, each line alone and H moves every code down by 3")
    binary = bank_model.build(tmp_path)
    empty = tmp_path / "nominal.txt"
    empty.write_text("")
    nominal = bank_model.calibrate(binary, empty)
    parameters = tmp_path / "corner.txt"
    offset = {"i_zero": 30e-9, "i_half": 35e-9}
    offset.update({f"i_line{k}": 30e-9 + weight for k, weight in enumerate([160e-9] * 7 + [80e-9, 40e-9, 20e-9, 10e-9])})
    parameters.write_text("".join(f"{name} {value:e}\n" for name, value in offset.items()))
    shifted = bank_model.calibrate(binary, parameters)
    assert [row["code"] for row in shifted] == [row["code"] - 3 for row in nominal]
    assert [row["net"] for row in shifted] == pytest.approx([row["net"] for row in nominal], abs=1e-12)
