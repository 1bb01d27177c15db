# ----------------------------------------------------------------------------
# test_cal_flow.py  Slack and router figures of the calibration flow
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from cal_flow import STAGE, Failed, figures, slack, violations  # noqa: E402

VIOLATION = """violation type: Metal Spacing
\tsrcs: net:_0204_
\tbbox = (102.1400, 36.2200) - (102.3450, 36.3950) on Layer Metal2
"""


def timing_log(setup, hold, check=""):
    return (f"== check_setup\n{check}== end\n"
            "            4.325   slack (MET)\n"
            f"setup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\n")


def route_log(count, finished=True):
    lines = ["[INFO DRT-0199]   Number of violations = 12.",
             f"[INFO DRT-0199]   Number of violations = {count}."]
    if finished:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def flow_folder(folder, slow=(4.272, 0.412), fast=(5.291, 0.129), count=0):
    folder.joinpath("timing_slow.log").write_text(timing_log(*slow))
    folder.joinpath("timing_fast.log").write_text(timing_log(*fast))
    for kind, name, text in (("reports", "5_route_drc.rpt", VIOLATION * count),
                             ("logs", "5_2_route.log", route_log(count))):
        path = folder / kind / STAGE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_corner_of_each_check(tmp_path):
    found = figures(flow_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(4.272)
    assert found["hold_slack_ns"] == pytest.approx(0.129)
    assert found["route_violations"] == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    found = figures(flow_folder(tmp_path, fast=(5.291, -0.085)))
    assert found["hold_slack_ns"] == pytest.approx(-0.085)


def test_untimed_design_fails():
    with pytest.raises(Failed, match="no path"):
        slack(timing_log(1e30, 0.2), "setup_slack_ns")


def test_missing_and_repeated_slack_fail():
    with pytest.raises(Failed, match="0 lines"):
        slack("setup_slack_ns = \n", "setup_slack_ns")
    with pytest.raises(Failed, match="2 lines"):
        slack(timing_log(1.0, 0.2) * 2, "setup_slack_ns")


def test_unconstrained_endpoint_fails(tmp_path):
    flow_folder(tmp_path)
    text = timing_log(4.0, 0.2, check="Warning: There is 1 unconstrained endpoint.\n")
    tmp_path.joinpath("timing_fast.log").write_text(text)
    with pytest.raises(Failed, match="unconstrained"):
        figures(tmp_path)


def test_cut_timing_log_fails(tmp_path):
    flow_folder(tmp_path)
    tmp_path.joinpath("timing_slow.log").write_text("== check_setup\n")
    with pytest.raises(Failed, match="check_setup"):
        figures(tmp_path)


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

def test_violations_counted(tmp_path):
    assert figures(flow_folder(tmp_path, count=3))["route_violations"] == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(Failed, match="holds 1 violations"):
        violations(VIOLATION, route_log(2))


def test_unfinished_route_fails():
    with pytest.raises(Failed, match="did not finish"):
        violations("", route_log(0, finished=False))
    with pytest.raises(Failed, match="no violation count"):
        violations("", "")


def test_missing_report_fails(tmp_path):
    flow_folder(tmp_path)
    (tmp_path / "reports" / STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(Failed, match="not written"):
        figures(tmp_path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    flow_folder(tmp_path, count=2)
    done = subprocess.run([sys.executable, ROOT / "tools" / "cal_flow.py", tmp_path],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["setup_slack_ns = 4.272", "hold_slack_ns = 0.129",
                                           "route_violations = 2"]


def test_command_without_flow_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools" / "cal_flow.py", tmp_path],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
