"""Flow report parser."""

import json
import pathlib
import subprocess
import sys

import pytest

from flow import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

REPORTS = {
    "drc": "drc_report.txt",
    "metrics": "route_metrics.json",
    "final": "final_report.txt",
    "slow": "timing_slow.log",
    "fast": "timing_fast.log",
}


def known_reports(case):
    return {name: case(f"flow/{file}") for name, file in REPORTS.items()}


def write_run(folder, reports, design="enkor_cal", **changes):
    """Lay out a run folder as run_flow.sh leaves it; None leaves a file out."""
    texts = dict(reports, **changes)
    if isinstance(texts["metrics"], dict):
        texts["metrics"] = json.dumps(texts["metrics"])
    reports_folder = folder / "reports" / "ihp-sg13g2" / design / "base"
    logs = folder / "logs" / "ihp-sg13g2" / design / "base"
    reports_folder.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports_folder / "5_route_drc.rpt": texts["drc"],
        logs / "5_2_route.json": texts["metrics"],
        reports_folder / "6_finish.rpt": texts["final"],
        folder / "timing_slow.log": texts["slow"],
        folder / "timing_fast.log": texts["fast"],
    }
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return folder


def test_known_run_gives_known_figures(tmp_path, case):
    print("reading a run with 2 DRC markers, 4 antenna nets, 1 slew and 3 hold violations")
    reports = known_reports(case)
    found, counts, corners = figures.collect(write_run(tmp_path, reports))
    assert counts == {"drc": 2, "antenna": 4, "max slew": 1, "max fanout": 0, "max cap": 0, "setup": 0, "hold": 3}
    assert found["violations"] == 10
    assert found["setup_slack_ns"] == pytest.approx(3997.8296)
    assert found["hold_slack_ns"] == pytest.approx(-0.021)
    assert found["power_mw"] == pytest.approx(6.36e-4)
    assert corners["slow"] == pytest.approx((3997.8296, 0.3984))


def test_bank_run_reads_its_own_folders(tmp_path, case):
    print("reading a bank run, as the bank and as the channel")
    reports = known_reports(case)
    run = write_run(tmp_path, reports, design="enkor_bank_cal")
    found, counts, _ = figures.collect(run, "enkor_bank_cal")
    assert found["violations"] == 10
    assert counts["hold"] == 3
    with pytest.raises(OSError):
        figures.collect(run)
    with pytest.raises(ValueError):
        figures.collect(run, "enkor_bank")


def test_clean_run_has_no_violations(tmp_path, case):
    print("reading a run with an empty DRC report and zero counts")
    reports = known_reports(case)
    final = reports["final"].replace("count 1", "count 0").replace("count 3", "count 0")
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    found, _, _ = figures.collect(write_run(tmp_path, reports, drc="", metrics=metrics, final=final))
    assert found["violations"] == 0


@pytest.mark.parametrize(
    "change",
    [
        {"drc": None},
        {"metrics": ""},
        {"final": None},
        {"slow": None},
        {"fast": ""},
    ],
    ids=["no DRC report", "empty route metrics", "no final report", "no slow timing", "empty fast timing"],
)
def test_missing_report_fails(tmp_path, case, change):
    print(f"reading a run with {change}")
    reports = known_reports(case)
    with pytest.raises((OSError, ValueError)):
        figures.collect(write_run(tmp_path, reports, **change))


@pytest.mark.parametrize(
    "name, change",
    [
        ("drc", lambda text: text + "Segmentation fault\n"),
        ("metrics", lambda text: {"detailedroute__route__drc_errors": 2}),
        ("metrics", lambda text: {"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 0}),
        ("final", lambda text: text.replace("max cap violation count 0", "")),
        ("final", lambda text: text.replace("hold violation count 3", "hold violation count many")),
        ("final", lambda text: text.replace("Corner: typ", "Corner: fast")),
        ("final", lambda text: text.replace("6.36e-07 100.0%", "nan 100.0%")),
        ("slow", lambda text: text.replace("check_setup clean\n", "")),
        ("slow", lambda text: text.replace("0.3984", "INF")),
        ("slow", lambda text: "Warning 138: constraint.sdc line 34, clock arg 'nosuch' clock not found.\n" + text),
        ("fast", lambda text: text.replace("worst slack min -0.0210\n", "")),
        ("fast", lambda text: text + "worst slack min 0.5\n"),
    ],
    ids=[
        "DRC report with a stray line",
        "no antenna count",
        "DRC count disagrees",
        "no capacitance count",
        "word for a count",
        "no typical power",
        "power nan",
        "no check_setup",
        "infinite slack",
        "SDC warning",
        "no hold slack",
        "hold slack twice",
    ],
)
def test_garbled_report_fails(tmp_path, case, name, change):
    print(f"reading a run with {name} changed")
    reports = known_reports(case)
    with pytest.raises(ValueError):
        figures.collect(write_run(tmp_path, reports, **{name: change(reports[name])}))


def test_command_prints_figures_or_fails(tmp_path, case):
    print("running python3 -m flow.figures on a good and a broken run")
    reports = known_reports(case)
    good = write_run(tmp_path / "good", reports)
    result = subprocess.run(
        [sys.executable, "-m", "flow.figures", str(good)], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 10",
        "setup_slack_ns = 3997.83",
        "hold_slack_ns = -0.021",
        "power_mw = 0.000636",
    ]

    broken = write_run(tmp_path / "broken", reports, slow=None)
    result = subprocess.run(
        [sys.executable, "-m", "flow.figures", str(broken)], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_bank_command_takes_the_design(tmp_path, case):
    print("running python3 -m flow.figures --design enkor_bank_cal on a bank run")
    run = write_run(tmp_path, known_reports(case), design="enkor_bank_cal")
    command = [sys.executable, "-m", "flow.figures", "--design", "enkor_bank_cal", str(run)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "violations = 10"

    result = subprocess.run(command[:3] + [str(run)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_flow_script_refuses_other_designs():
    print("running sh flow/run_flow.sh with an unknown design and with two designs")
    for arguments in (["enkor_bank"], ["enkor_cal", "enkor_bank_cal"]):
        result = subprocess.run(["sh", "flow/run_flow.sh", *arguments], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stderr.startswith("run_flow: ")
    assert not (ROOT / "build" / "flow" / "enkor_bank").exists()
