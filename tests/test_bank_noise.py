"""Noise shares of the bank's victim column"""

import pathlib
import subprocess
import sys

import pytest

from measure import bank_noise
from measure.noise import parse

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUMMARY = "bank_noise/noise_devices.txt"
DENSITY = "bank_noise/noise_density.txt"
SPECTRA = "bank_noise/noise_spectra_raw.txt"


def shares(text):
    return {group: bank_noise.rss(members.values()) for group, members in bank_noise.split(parse(text)).items()}


def test_groups_add_in_power(case):
    print("checking group sums of a known summary")
    result = shares(case(SUMMARY))
    assert result["common"] == pytest.approx(5.0e-12)
    assert result["own"] == pytest.approx(10.0e-12)
    assert result["neighbours"] == pytest.approx(1.3e-12)


def test_every_device_lands_in_one_group(case):
    print("checking the group of each fixture and line segment")
    groups = bank_noise.split(parse(case(SUMMARY)))
    assert "rsettle" in groups["common"]
    assert "r.xbank.rvref6" in groups["common"]
    assert "r.xbank.rvref7" in groups["own"]
    assert "r.xcode7.rt6" in groups["own"]
    assert "r.xcode6.rt6" in groups["neighbours"]
    assert "n.xbank.xtap3.xmn3a.nsg13_hv_nmos" in groups["neighbours"]


def test_device_in_no_group_fails(case):
    print("checking that an unknown device fails")
    summary = case(SUMMARY) + "inoise_total_r.xextra.rload = 1.0e-12\n"
    with pytest.raises(ValueError, match="xextra"):
        bank_noise.split(parse(summary))


def test_empty_group_fails(case):
    print("checking that a summary without neighbours fails")
    lines = [line for line in case(SUMMARY).splitlines() if not any(mark in line for mark in ("column0", "tap3", "pixel0", "code6"))]
    with pytest.raises(ValueError, match="neighbours"):
        bank_noise.split(parse("\n".join(lines)))


def test_garbled_input_fails(case):
    print("checking that negative, nan and garbled input fail")
    summary = case(SUMMARY)
    with pytest.raises(ValueError):
        parse(summary.replace("= 3.0e-12", "= -3.0e-12"))
    with pytest.raises(ValueError):
        parse(summary.replace("= 3.0e-12", "= inf"))
    with pytest.raises(ValueError):
        parse("inoise_total_rref = oops\n")
    with pytest.raises(ValueError):
        parse("")


def test_instance_names_drop_type_and_model():
    print("checking the printed instance paths")
    assert bank_noise.instance("n.xbank.xbias.xmn2a.nsg13_hv_nmos") == "xbank.xbias.xmn2a"
    assert bank_noise.instance("r.xbank.rvref0") == "xbank.rvref0"
    assert bank_noise.instance("rref") == "rref"


def test_transimpedance_at_lowest_frequency(case):
    print("checking the transimpedance of a known density")
    assert bank_noise.transimpedance(case(DENSITY)) == pytest.approx(3.2e8)
    with pytest.raises(ValueError):
        bank_noise.transimpedance(" frequency     inoise_spectrum onoise_spectrum\n")
    with pytest.raises(ValueError):
        bank_noise.transimpedance(case(DENSITY).replace("1.600000e-12", "nan"))


def write_run(folder, case, summary=None, density=None, spectra=None):
    """Fill a run folder with the deck's three files."""
    (folder / "noise_devices.txt").write_text(case(SUMMARY) if summary is None else summary)
    (folder / "noise_density.txt").write_text(case(DENSITY) if density is None else density)
    (folder / "noise_spectra.raw").write_text(case(SPECTRA) if spectra is None else spectra)


def test_group_densities_of_known_spectra(case):
    print("checking the group densities of a known rawfile")
    rows = bank_noise.group_densities(bank_noise.read_raw(case(SPECTRA)))
    assert [row[0] for row in rows] == [50.0, 500.0]
    frequency, common, own, neighbours, total = rows[0]
    assert common == pytest.approx(5e-6 / 1e8)
    assert own == pytest.approx(4e-6 / 1e8)
    assert neighbours == pytest.approx(1e-6 / 1e8)
    assert total == pytest.approx(5e-14)


def test_garbled_rawfile_fails(case):
    print("checking that a short or foreign rawfile fails")
    with pytest.raises(ValueError):
        bank_noise.read_raw(case(SPECTRA).rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        bank_noise.read_raw("frequency 50 500\n")
    vectors = bank_noise.read_raw(case(SPECTRA))
    del vectors["onoise_spectrum"]
    with pytest.raises(ValueError):
        bank_noise.group_densities(vectors)


def run_command(folder):
    """Run the bench's post script on a run folder."""
    return subprocess.run(
        [sys.executable, "-m", "measure.bank_noise"],
        env={"SIGNOFF_DIR": str(folder), "PATH": ""},
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_prints_figures(tmp_path, case):
    print("checking the printed figures and the common list")
    write_run(tmp_path, case)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "noise_common_na = 0.005" in lines
    assert "noise_own_na = 0.01" in lines
    assert "noise_neighbours_na = 0.0013" in lines
    common = [line for line in lines if line.startswith("common ")]
    assert common[:2] == ["common rref: 0.004 nA", "common xbank.xbias.xmfa: 0.003 nA"]
    assert not [line for line in common if "=" in line]
    density = (tmp_path / "bank_noise_density.txt").read_text().splitlines()
    assert density[0] == "frequency common own neighbours total"
    assert len(density) == 3


def test_command_without_spectra_fails(tmp_path, case):
    print("checking that a missing rawfile fails")
    write_run(tmp_path, case)
    (tmp_path / "noise_spectra.raw").unlink()
    result = run_command(tmp_path)
    assert result.returncode != 0


def test_command_without_file_fails(tmp_path):
    print("checking that a missing summary fails")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "noise_common_na" not in result.stdout


def test_command_with_empty_file_fails(tmp_path, case):
    print("checking that an empty summary fails")
    write_run(tmp_path, case, summary="")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "noise_common_na" not in result.stdout


def test_command_with_column_in_reset_fails(tmp_path, case):
    print("checking that a column that does not integrate fails")
    write_run(tmp_path, case, density=case(DENSITY).replace("5.120000e-04", "8.000000e-10"))
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "does not integrate" in result.stderr
    assert "noise_common_na" not in result.stdout


def test_command_without_density_fails(tmp_path, case):
    print("checking that a missing density fails")
    (tmp_path / "noise_devices.txt").write_text(case(SUMMARY))
    result = run_command(tmp_path)
    assert result.returncode != 0
