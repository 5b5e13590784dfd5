import os

import pytest

from bench import flow_run
from bench.flow_run import FlowError

DRC_ENTRY = (
    "violation type: Metal Spacing\n"
    "\tsrcs: net:clknet_0_tck\n"
    "\tbbox = (50.5000, 50.7200) - (50.7800, 50.9650) on Layer Metal2\n"
)
ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = {}.\n"
LAYOUT = "antenna_violations = 0\nplacement_violations = 0\n"


def corner(setup, hold):
    return f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as file:
        file.write(text)


def work_tree(root, slow=corner(48.8256, 0.6584), fast=corner(49.3629, 0.1664), layout=LAYOUT,
              drc="", route_log=ROUTE_LOG.format(0)):
    reports = {
        os.path.join("checks", "slow.rpt"): slow,
        os.path.join("checks", "fast.rpt"): fast,
        os.path.join("checks", "layout.rpt"): layout,
        os.path.join("reports", flow_run.STAGES, "5_route_drc.rpt"): drc,
        os.path.join("logs", flow_run.STAGES, "5_2_route.log"): route_log,
    }
    for name, text in reports.items():
        if text is not None:
            write(os.path.join(root, name), text)
    return str(root)


# good reports

def test_clean_run_gives_its_figures(tmp_path):
    found = flow_run.results(work_tree(tmp_path))
    assert found == {"violations": 0, "setup_slack_ns": 48.8256, "hold_slack_ns": 0.1664}


def test_violations_add_up(tmp_path):
    work = work_tree(tmp_path, layout="antenna_violations = 2\nplacement_violations = 1\n",
                     drc=DRC_ENTRY * 3, route_log=ROUTE_LOG.format(3))
    assert flow_run.results(work)["violations"] == 6


@pytest.mark.parametrize("slow, fast", [
    (corner(-0.25, 0.40), corner(1.5, -0.02)),
    (corner(1.5, -0.02), corner(-0.25, 0.40)),
])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    found = flow_run.results(work_tree(tmp_path, slow=slow, fast=fast))
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.02


# missing or truncated reports

@pytest.mark.parametrize("report", ["slow", "fast", "layout", "drc", "route_log"])
def test_missing_report_fails(tmp_path, report):
    with pytest.raises(FlowError, match="missing report"):
        flow_run.results(work_tree(tmp_path, **{report: None}))


@pytest.mark.parametrize("report, text", [
    ("slow", "setup_slack_ns = 48.8256\n"),
    ("fast", ""),
    ("layout", "antenna_violations = 0\n"),
])
def test_truncated_figures_fail(tmp_path, report, text):
    with pytest.raises(FlowError, match="no "):
        flow_run.results(work_tree(tmp_path, **{report: text}))


def test_truncated_drc_entry_fails(tmp_path):
    truncated = DRC_ENTRY + DRC_ENTRY.rsplit("\t", 1)[0]
    with pytest.raises(FlowError, match="lacks"):
        flow_run.results(work_tree(tmp_path, drc=truncated, route_log=ROUTE_LOG.format(2)))


def test_drc_report_shorter_than_the_log_fails(tmp_path):
    with pytest.raises(FlowError, match="route log 3"):
        flow_run.results(work_tree(tmp_path, drc=DRC_ENTRY, route_log=ROUTE_LOG.format(3)))


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(FlowError, match="no final violation count"):
        flow_run.results(work_tree(tmp_path, route_log="[INFO DRT-0195] Start detailed routing.\n"))


# garbled numbers

@pytest.mark.parametrize("text", [
    "setup_slack_ns = 48.8x56\nhold_slack_ns = 0.6584\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.6584\n",
    "setup_slack_ns = \nhold_slack_ns = 0.6584\n",
    "setup_slack_ns = 48.8256\nhold_slack_ns = 0.6584\nhold_slack_ns = 0.6584\n",
    "setup_slack_ns = 48.8256\nhold_slack_ns = 0.6584\nError: read_spef failed\n",
])
def test_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(FlowError):
        flow_run.results(work_tree(tmp_path, slow=text))


@pytest.mark.parametrize("text", [
    "antenna_violations = 0.5\nplacement_violations = 0\n",
    "antenna_violations = -1\nplacement_violations = 0\n",
    "antenna_violations = zero\nplacement_violations = 0\n",
])
def test_garbled_count_fails(tmp_path, text):
    with pytest.raises(FlowError):
        flow_run.results(work_tree(tmp_path, layout=text))


def test_garbled_drc_line_fails(tmp_path):
    with pytest.raises(FlowError, match="unparsed"):
        flow_run.results(work_tree(tmp_path, drc=DRC_ENTRY.replace("bbox = (50.5000", "bbox = (50.5O00"),
                                   route_log=ROUTE_LOG.format(1)))
