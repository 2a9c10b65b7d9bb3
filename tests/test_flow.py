import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SESSION = """\
[INFO ORD-0030] Using 1 thread(s).
max_delay/setup group clk
CALREQ (output)                        24.80    7.97   16.83 (MET)
setup_slack_ns = 16.831716941082348
hold_slack_ns = 0.9489825860403439
max_slew = 0
max_capacitance = 2
max_fanout = 1
[INFO ANT-0002] Found 3 net violations.
antenna_nets = 3
unrouted_nets = 0
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_043_ net:phase\\[0\\]
\tbbox = (24.5400, 33.7150) - (24.6800, 33.9000) on Layer met1
violation type: Short
\tsrcs: net:_060_ net:_071_
\tbbox = (45.2400, 33.4200) - (45.3800, 33.5600) on Layer met1
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 25.
[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0199]   Number of violations = 2.
"""


def figures(**changes):
    base = {"setup_slack_ns": 16.8, "hold_slack_ns": 0.95, "max_slew": 0,
            "max_capacitance": 0, "max_fanout": 0, "antenna_nets": 0, "unrouted_nets": 0}
    return dict(base, **changes)


# TIMING SESSION
def test_session_figures():
    read = flow.corner_figures(SESSION)
    assert read["setup_slack_ns"] == pytest.approx(16.8317, abs=1e-4)
    assert read["hold_slack_ns"] == pytest.approx(0.9490, abs=1e-4)
    assert (read["max_capacitance"], read["max_fanout"], read["antenna_nets"]) == (2, 1, 3)


@pytest.mark.parametrize("line", ["hold_slack_ns", "max_fanout", "unrouted_nets"])
def test_missing_figure_fails(line):
    text = "\n".join(row for row in SESSION.splitlines() if not row.startswith(line + " ="))
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text)


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.9489825860403439", "hold_slack_ns = INF"),
    ("hold_slack_ns = 0.9489825860403439", "hold_slack_ns = 1e+30"),
    ("setup_slack_ns = 16.831716941082348", "setup_slack_ns = nan"),
    ("max_slew = 0", "max_slew = -1"),
    ("max_slew = 0", "max_slew = 0.5"),
    ("unrouted_nets = 0", "unrouted_nets = 0\nunrouted_nets = 0"),
])
def test_garbled_figure_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(SESSION.replace(old, new))


def test_worst_slack_either_order():
    assert flow.worst_slack(figures(setup_slack_ns=16.8, hold_slack_ns=0.16)) == 0.16
    assert flow.worst_slack(figures(setup_slack_ns=-0.4, hold_slack_ns=0.16)) == -0.4


# ROUTING
def test_route_violations_counted():
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_route_reads_zero():
    assert flow.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 3."))


@pytest.mark.parametrize("report, log", [
    ("Short at met1 (24.54, 33.71)\n", ROUTE_LOG.replace("= 2.", "= 0.")),
    (DRC_REPORT, "[INFO DRT-0180] Post processing.\n"),
])
def test_garbled_route_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


# TOTAL
def test_violations_sum_both_corners():
    corners = {"slow": figures(max_slew=1, antenna_nets=1), "fast": figures(max_capacitance=3, antenna_nets=1)}
    assert flow.violations(corners, 2) == 7
    swapped = {"slow": corners["fast"], "fast": corners["slow"]}
    assert flow.violations(swapped, 2) == 7


def test_layout_counts_differing_between_corners_fail():
    corners = {"slow": figures(unrouted_nets=1), "fast": figures()}
    with pytest.raises(flow.FlowError):
        flow.violations(corners, 0)
