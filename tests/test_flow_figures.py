import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402


def work_tree(folder, slack=None, drc=None, metrics=None, antennas=""):
    """A flow folder laid out as make flow leaves it, from the flow cases by default."""
    reports = folder / "reports" / "ihp-sg13g2" / "golrin_ctrl" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "golrin_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack is None:
        shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    else:
        (reports / "6_corner_slack.rpt").write_text(slack)
    (reports / "5_route_drc.rpt").write_text(drc or "")
    if metrics is None:
        shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    else:
        (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (reports / "drt_antennas.log").write_text(antennas)
    shutil.copy(CASES / "clock_gate.rpt", reports / "6_clock_gate.rpt")
    return folder


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


def route_metrics(drc, antenna):
    return {"detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": antenna}


# slack

def test_routed_case_takes_slow_setup_and_fast_hold():
    slack = flow_figures.read_corner_slack(CASES / "corner_slack.rpt")
    assert slack == {"setup": 3.2843, "hold": 0.1531}


@pytest.mark.parametrize("slow, fast", [(1.25, 2.5), (2.5, 1.25)])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    report = tmp_path / "slack.rpt"
    report.write_text(slack_report(slow, fast, slow / 10, fast / 10))
    slack = flow_figures.read_corner_slack(report)
    assert slack == {"setup": 1.25, "hold": 0.125}


def test_negative_slack_keeps_its_sign(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text(slack_report("-0.4210", "0.0500", "0.3000", "-0.0125"))
    slack = flow_figures.read_corner_slack(report)
    assert slack == {"setup": -0.421, "hold": -0.0125}


def test_missing_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("slow setup 3.2843\nslow hold 0.4496\nfast setup 3.5645\n")
    with pytest.raises(ReportError, match="fast hold"):
        flow_figures.read_corner_slack(report)


@pytest.mark.parametrize("line", [
    "fast hold 0.15 ns",
    "fast hold O.1531",
    "typical hold 0.1531",
    "fast removal 0.1531",
    "fast hold",
])
def test_garbled_slack_line_fails(tmp_path, line):
    report = tmp_path / "slack.rpt"
    report.write_text("slow setup 3.2843\nslow hold 0.4496\nfast setup 3.5645\n" + line + "\n")
    with pytest.raises(ReportError):
        flow_figures.read_corner_slack(report)


def test_untimed_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text(slack_report(3.2843, "1000000000000000019884624838656.0000", 0.4496, 0.1531))
    with pytest.raises(ReportError, match="no path timed"):
        flow_figures.read_corner_slack(report)


def test_repeated_line_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text(slack_report(3.2843, 3.5645, 0.4496, 0.1531) + "fast hold 0.2\n")
    with pytest.raises(ReportError, match="second"):
        flow_figures.read_corner_slack(report)


# clock gating check

def clock_gate_blocks():
    """The routed case's four paths, slow hold and setup then fast hold and setup."""
    text = (CASES / "clock_gate.rpt").read_text()
    return ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]


def test_routed_case_has_every_clock_gating_check():
    flow_figures.read_clock_gate_check(CASES / "clock_gate.rpt")


@pytest.mark.parametrize("dropped, missing", [(0, "slow hold"), (3, "fast setup")])
def test_missing_clock_gating_check_fails(tmp_path, dropped, missing):
    blocks = clock_gate_blocks()
    del blocks[dropped]
    report = tmp_path / "clock_gate.rpt"
    report.write_text("".join(blocks))
    with pytest.raises(ReportError, match=missing):
        flow_figures.read_clock_gate_check(report)


@pytest.mark.parametrize("old, new, message", [
    ("rising clock gating-check end-point", "rising edge-triggered flip-flop", "does not end"),
    ("gate/GCLK (sg13g2_lgcp_1)", "clkbuf_0/X (sg13g2_buf_2)", "not launched"),
    ("Corner: fast", "Corner: typical", "no corner"),
    ("Path Type: min", "Path Type: minimum", "no corner or path type"),
])
def test_wrong_clock_gating_path_fails(tmp_path, old, new, message):
    report = tmp_path / "clock_gate.rpt"
    report.write_text((CASES / "clock_gate.rpt").read_text().replace(old, new))
    with pytest.raises(ReportError, match=message):
        flow_figures.read_clock_gate_check(report)


def test_no_paths_found_fails(tmp_path):
    report = tmp_path / "clock_gate.rpt"
    report.write_text("No paths found.\nNo paths found.\n")
    with pytest.raises(ReportError, match="no clock gating check"):
        flow_figures.read_clock_gate_check(report)


# routing violations

def test_first_pass_drc_report_lists_six():
    # The router's report on this block after its first pass, before repair.
    assert flow_figures.count_route_drc(CASES / "route_drc_first_pass.rpt") == 6


def test_empty_drc_report_is_clean(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert flow_figures.count_route_drc(report) == 0


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="No such file"):
        flow_figures.count_route_drc(tmp_path / "drc.rpt")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("violation type: Short", "violation tpye: Short"),
    lambda text: text.replace("\tbbox = (55.1000", "\tbox = (55.1000"),
    lambda text: text + "Number of violations = 6\n",
])
def test_garbled_drc_report_fails(tmp_path, edit):
    report = tmp_path / "drc.rpt"
    report.write_text(edit((CASES / "route_drc_first_pass.rpt").read_text()))
    with pytest.raises(ReportError):
        flow_figures.count_route_drc(report)


def test_metrics_without_antenna_count_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(ReportError, match="antenna"):
        flow_figures.read_route_metrics(path)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_metric_that_is_not_a_count_fails(tmp_path, value):
    path = tmp_path / "route.json"
    path.write_text(json.dumps(route_metrics(0, value)))
    with pytest.raises(ReportError):
        flow_figures.read_route_metrics(path)


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps(route_metrics(0, 0))[:-5])
    with pytest.raises(ReportError, match="not JSON"):
        flow_figures.read_route_metrics(path)


# whole folder

def test_routed_case_figures(tmp_path):
    figures = flow_figures.flow_figures(work_tree(tmp_path))
    assert figures == {"setup_slack_ns": 3.2843, "hold_slack_ns": 0.1531, "violations": 0}


def test_drc_and_antenna_violations_add(tmp_path):
    drc = (CASES / "route_drc_first_pass.rpt").read_text()
    work = work_tree(tmp_path, drc=drc, metrics=route_metrics(6, 2), antennas="Net _21_\n")
    assert flow_figures.flow_figures(work)["violations"] == 8


def test_stale_drc_report_fails(tmp_path):
    drc = (CASES / "route_drc_first_pass.rpt").read_text()
    work = work_tree(tmp_path, drc=drc)
    with pytest.raises(ReportError, match="lists 6"):
        flow_figures.flow_figures(work)


@pytest.mark.parametrize("antenna, listed", [(0, "Net _21_\n"), (3, "")])
def test_antenna_report_against_metrics(tmp_path, antenna, listed):
    work = work_tree(tmp_path, metrics=route_metrics(0, antenna), antennas=listed)
    with pytest.raises(ReportError, match="disagree"):
        flow_figures.flow_figures(work)


def test_missing_antenna_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "golrin_ctrl" / "base" / "drt_antennas.log").unlink()
    with pytest.raises(ReportError, match="drt_antennas.log"):
        flow_figures.flow_figures(work)


def test_missing_clock_gate_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "golrin_ctrl" / "base" / "6_clock_gate.rpt").unlink()
    with pytest.raises(ReportError, match="6_clock_gate.rpt"):
        flow_figures.flow_figures(work)


def test_command_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work_tree(tmp_path))],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 3.2843",
        "hold_slack_ns = 0.1531",
        "violations = 0",
    ]


def test_command_fails_on_missing_report_and_prints_no_figure(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "golrin_ctrl" / "base" / "6_corner_slack.rpt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "6_corner_slack.rpt" in result.stderr
