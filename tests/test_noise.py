"""Noise group shares."""

import math
import pathlib
import subprocess
import sys

import pytest

from measure import noise

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUMMARY = "noise/noise_devices.txt"


def test_groups_add_in_power(case):
    print("checking group sums of a known summary")
    summary = case(SUMMARY)
    shares = noise.group_shares(noise.parse(summary))
    assert shares["array"] == pytest.approx(5.0e-12)
    assert shares["reference"] == pytest.approx(1.0e-12)
    assert shares["tap"] == pytest.approx(math.hypot(8.0e-12, 9.0e-12))
    assert shares["bias"] == pytest.approx(math.hypot(6.0e-12, 0.5e-12))
    assert shares["integrator"] == pytest.approx(2.5e-12)
    assert shares["other"] == pytest.approx(12.0e-12)


def test_sources_inside_a_device_are_not_counted_twice(case):
    print("checking that a device's own noise sources are dropped")
    summary = case(SUMMARY)
    devices = noise.parse(summary)
    assert "n.xcore.xcolumn.xdac.xu000s1.nsg13_hv_nmos_flicker" not in devices
    assert "n.xcore.xcolumn.xintegrator.xa.xrz.nr1_body thermal noise" not in devices
    assert devices["n.xcore.xcolumn.xdac.xu000s1.nsg13_hv_nmos"] == 3.0e-12


def test_extracted_devices_go_by_cell(case):
    print("checking that extracted device names are grouped by their cell")
    summary = case(SUMMARY)
    extracted = summary.replace("xbias.xmn1a", "xbias.x17").replace("xintegrator.xa.xm1", "xintegrator.x3")
    shares = noise.group_shares(noise.parse(extracted))
    assert shares["bias"] == pytest.approx(math.hypot(6.0e-12, 0.5e-12))
    assert shares["integrator"] == pytest.approx(2.5e-12)


def test_negative_or_missing_noise_fails(case):
    print("checking that negative, nan and empty input fail")
    summary = case(SUMMARY)
    with pytest.raises(ValueError):
        noise.parse(summary.replace("= 1.0e-12", "= -1.0e-12"))
    with pytest.raises(ValueError):
        noise.parse(summary.replace("= 1.0e-12", "= nan"))
    with pytest.raises(ValueError):
        noise.parse("inoise_total = oops\n")
    with pytest.raises(ValueError):
        noise.parse("")


def test_missing_group_fails(case):
    print("checking that a summary without the reference fails")
    summary = case(SUMMARY)
    lines = [line for line in summary.splitlines() if "xmra" not in line]
    with pytest.raises(ValueError):
        noise.group_shares(noise.parse("\n".join(lines)))


def run_command(folder):
    """Run the bench's post script on a run folder."""
    return subprocess.run(
        [sys.executable, "-m", "measure.noise"],
        env={"SIGNOFF_DIR": str(folder), "PATH": ""},
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_prints_figures(tmp_path, case):
    print("checking the printed figures of the command")
    summary = case(SUMMARY)
    (tmp_path / "noise_devices.txt").write_text(summary)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "noise_integrator_na = 0.0025" in result.stdout
    assert "noise_reference_na = 0.001" in result.stdout
    assert "noise_array_na = 0.005" in result.stdout


def test_command_without_file_fails(tmp_path):
    print("checking that a missing summary fails")
    result = run_command(tmp_path)
    assert result.returncode != 0
