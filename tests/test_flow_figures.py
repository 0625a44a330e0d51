"""Flow report parser."""

import json
import pathlib
import subprocess
import sys

import pytest

from flow import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_066_ net:_116_
\tbbox = (60.3800, 34.7600) - (60.5800, 34.9600) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:count\\[1\\]
\tbbox = (65.6600, 81.1600) - (65.8650, 81.3350) on Layer Metal2
"""

FINAL_REPORT = """\
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 1

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 0

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 0

==========================================================================
finish hold_violation_count
--------------------------------------------------------------------------
hold violation count 3

==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  3.78e-07   7.30e-08   2.06e-07   6.57e-07 100.0%
                          57.6%      11.1%      31.3%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.80e-07   7.62e-09   2.35e-08   4.12e-07  64.7%
Total                  4.72e-07   9.02e-08   7.39e-08   6.36e-07 100.0%
                          74.2%      14.2%      11.6%
"""

TIMING_SLOW = "check_setup clean\nworst slack max 3997.8296\nworst slack min 0.3984\n"
TIMING_FAST = "check_setup clean\nworst slack max 3998.9968\nworst slack min -0.0210\n"


def write_run(folder, drc=DRC_REPORT, metrics=None, final=FINAL_REPORT, slow=TIMING_SLOW, fast=TIMING_FAST):
    """Lay out a run folder as run_flow.sh leaves it; None leaves a file out."""
    reports = folder / "reports" / "ihp-sg13g2" / "enkor_cal" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "enkor_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if metrics is None:
        metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 4}
    files = {
        reports / "5_route_drc.rpt": drc,
        logs / "5_2_route.json": json.dumps(metrics) if metrics != "" else "",
        reports / "6_finish.rpt": final,
        folder / "timing_slow.log": slow,
        folder / "timing_fast.log": fast,
    }
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return folder


def test_known_run_gives_known_figures(tmp_path):
    print("reading a run with 2 DRC markers, 4 antenna nets, 1 slew and 3 hold violations")
    found, counts, corners = figures.collect(write_run(tmp_path))
    assert counts == {"drc": 2, "antenna": 4, "max slew": 1, "max fanout": 0, "max cap": 0, "setup": 0, "hold": 3}
    assert found["violations"] == 10
    assert found["setup_slack_ns"] == pytest.approx(3997.8296)
    assert found["hold_slack_ns"] == pytest.approx(-0.021)
    assert found["power_mw"] == pytest.approx(6.36e-4)
    assert corners["slow"] == pytest.approx((3997.8296, 0.3984))


def test_clean_run_has_no_violations(tmp_path):
    print("reading a run with an empty DRC report and zero counts")
    final = FINAL_REPORT.replace("count 1", "count 0").replace("count 3", "count 0")
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    found, _, _ = figures.collect(write_run(tmp_path, drc="", metrics=metrics, final=final))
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
def test_missing_report_fails(tmp_path, change):
    print(f"reading a run with {change}")
    with pytest.raises((OSError, ValueError)):
        figures.collect(write_run(tmp_path, **change))


@pytest.mark.parametrize(
    "change",
    [
        {"drc": DRC_REPORT + "Segmentation fault\n"},
        {"metrics": {"detailedroute__route__drc_errors": 2}},
        {"metrics": {"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 0}},
        {"final": FINAL_REPORT.replace("max cap violation count 0", "")},
        {"final": FINAL_REPORT.replace("hold violation count 3", "hold violation count many")},
        {"final": FINAL_REPORT.replace("Corner: typ", "Corner: fast")},
        {"final": FINAL_REPORT.replace("6.36e-07 100.0%", "nan 100.0%")},
        {"slow": TIMING_SLOW.replace("check_setup clean\n", "")},
        {"slow": TIMING_SLOW.replace("0.3984", "INF")},
        {"slow": "Warning 138: constraint.sdc line 34, clock arg 'nosuch' clock not found.\n" + TIMING_SLOW},
        {"fast": TIMING_FAST.replace("worst slack min -0.0210\n", "")},
        {"fast": TIMING_FAST + "worst slack min 0.5\n"},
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
def test_garbled_report_fails(tmp_path, change):
    print(f"reading a run with {list(change)[0]} changed")
    with pytest.raises(ValueError):
        figures.collect(write_run(tmp_path, **change))


def test_command_prints_figures_or_fails(tmp_path):
    print("running python3 -m flow.figures on a good and a broken run")
    good = write_run(tmp_path / "good")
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

    broken = write_run(tmp_path / "broken", slow=None)
    result = subprocess.run(
        [sys.executable, "-m", "flow.figures", str(broken)], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""
