# ----------------------------------------------------------------------------
# test_flow.py  Report reading of the flow bench
# ----------------------------------------------------------------------------
import os
import shutil

import pytest

from taflo import flow

# Hand-written reports of a finished flow, with made-up figures
CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")
SLACK = os.path.join("reports", flow.DESIGN, "6_corner_slack.rpt")
DRC = os.path.join("reports", flow.DESIGN, "5_route_drc.rpt")
GDS_DRC = os.path.join("reports", flow.DESIGN, "6_drc.lyrdb")
ROUTE_LOG = os.path.join("logs", flow.DESIGN, "5_2_route.log")
FINAL_LOG = os.path.join("logs", flow.DESIGN, "6_report.log")


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "work")
    return tmp_path / "work"


def rewrite(work, name, text):
    (work / name).write_text(text)


# Known answers

def test_figures_known_answers(work):
    values = flow.figures(str(work))
    assert values["setup_slack_ns"] == pytest.approx(37.125)
    assert values["hold_slack_ns"] == pytest.approx(0.075)
    assert values["drc_violations"] == 2
    assert values["gds_drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["route_violations"] == 5
    assert values["cells"] == 394
    assert values["area_um2"] == pytest.approx(3856.2)


def test_slack_is_read_by_corner_in_either_order():
    lines = ["slow setup 5.0000", "slow hold 0.9000", "fast setup 3.0000", "fast hold 0.2000"]
    forward = flow.corner_slack("\n".join(lines))
    backward = flow.corner_slack("\n".join(reversed(lines)))
    assert forward == backward
    assert forward[("slow", "setup")] == 5.0
    assert forward[("fast", "hold")] == 0.2


def test_negative_slack_kept():
    slack = flow.corner_slack("slow setup -1.2500\nfast hold -0.0300\n")
    assert slack[("slow", "setup")] == -1.25
    assert slack[("fast", "hold")] == -0.03


def test_clean_drc_report_is_zero():
    assert flow.drc_violations("") == 0


def test_last_antenna_check_counts():
    log = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
           "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    assert flow.antenna_violations(log) == (0, 0)
    assert flow.antenna_violations("\n".join(reversed(log.splitlines()))) == (6, 4)


# Missing and garbled reports

def test_clean_gds_drc_report_is_zero():
    text = "<report-database><categories/><cells/><items>\n </items></report-database>"
    assert flow.gds_drc_violations(text) == 0


@pytest.mark.parametrize("name", [SLACK, DRC, GDS_DRC, ROUTE_LOG, FINAL_LOG])
def test_missing_report_fails(work, name):
    os.remove(work / name)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("text", [
    "slow setup 37.1250\nslow hold 0.2500\nfast setup 44.0000\n",
    "slow hold 0.2500\nfast hold 0.0750\n",
    "slow setup 37.1250\nfast hold nan\n",
    "slow setup 37.1250\nfast hold 0.0750\nfast hold 0.0800\n",
    "slow setup 100000000000000000000000.0000\nfast hold 0.0750\n",
    "slow setup 37.1250\nfast hold 0.0750\nworst slack max 37.12\n",
])
def test_garbled_slack_fails(work, text):
    rewrite(work, SLACK, text)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("text", [
    "\tsrcs: net12 net40\n",
    "violation type: Short\nsomething else\n",
])
def test_garbled_drc_fails(work, text):
    rewrite(work, DRC, text)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("text", [
    "",
    "<report-database><categories/><cells/></report-database>",
    "<report-database><items><item></items></report-database>",
])
def test_garbled_gds_drc_fails(work, text):
    rewrite(work, GDS_DRC, text)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_route_log_without_antenna_check_fails(work, text):
    rewrite(work, ROUTE_LOG, text)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


def test_final_log_without_cell_total_fails(work):
    rewrite(work, FINAL_LOG, "Cell type report:  Count  Area\n  Fill cell  878  4867.17\n"
                             "Design area 3856.2 um^2 41.5% utilization.\n")
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([str(tmp_path / "work")]) == 1
