# Flow bench report parsing

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 2527 um.
[INFO DRT-0198] Complete detail routing.
Total wire length = 2527 um.
"""
DRC_REPORT = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 30.1, 42.0 ) - ( 30.3, 42.2 ) on Layer Metal2
violation type: Metal2.b
\tsrcs: net7
\tbbox = ( 12.0, 8.4 ) - ( 12.2, 8.6 ) on Layer Metal2
"""
TIMING = """\
Found 1 unannotated drivers.
setup_slack_ns = 11.5651
hold_slack_ns = 0.1055
"""


def test_route_violations_take_the_final_count():
    assert flow_bench.route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_route_violations_count_the_drc_report():
    assert flow_bench.route_violations(ROUTE_LOG.format(last=2), DRC_REPORT) == 2
    assert flow_bench.route_violations(ROUTE_LOG.format(last=0), DRC_REPORT) == 2


def test_route_violations_need_a_count():
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_violations_need_a_finished_route():
    log = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow_bench.FlowError, match="did not complete"):
        flow_bench.route_violations(log, "")


def test_slack_figures_read_both_sides():
    assert flow_bench.slack_figures(TIMING) == {"setup_slack_ns": 11.5651, "hold_slack_ns": 0.1055}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 11.5651\n",
    "setup_slack_ns = 11.5651\nhold_slack_ns = fast\n",
    "setup_slack_ns = inf\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "",
])
def test_slack_figures_refuse_a_missing_or_garbled_report(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.slack_figures(text)


@pytest.mark.parametrize("folder", [ROOT / "flow", ROOT, Path("/nonexistent/flow/run")])
def test_main_refuses_a_run_folder_in_the_sources(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(flow_bench.FlowError, match="inside"):
        flow_bench.main()


def test_main_needs_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow_bench.FlowError, match="FLOW_HOME"):
        flow_bench.main()
