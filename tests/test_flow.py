import json

import pytest

from flow import flow

ANNOTATION = """Found {count} unannotated drivers.
{pins}Found {partial} partially unannotated drivers.
"""


def annotation(pins, partial=0, count=None):
    listed = "".join(f" {pin}\n" for pin in pins)
    return ANNOTATION.format(count=len(pins) if count is None else count, pins=listed, partial=partial)


def route_files(tmp_path, listed, counted):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    entry = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    return reports, logs


def test_dummy_loads_are_allowed():
    assert flow.unannotated_drivers(annotation(["clkload0/Y", "clkload7/Y"])) == 0


def test_real_drivers_are_counted():
    text = annotation(["clkload0/Y", "therm[3]$_DFFE_PN0P_/Q", "hold12/X"], partial=2)
    assert flow.unannotated_drivers(text) == 4


def test_annotation_report_garbled():
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers(annotation(["clkload0/Y"], count=2))
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers("Found 0 unannotated drivers.\n")


def test_results_read():
    text = "result setup_slack_ns 497.45\nresult hold_slack_ns 0.066\nresult antenna_nets 0\n"
    assert flow.read_results(text, "fast") == {"setup_slack_ns": 497.45, "hold_slack_ns": 0.066, "antenna_nets": 0}


@pytest.mark.parametrize("text", [
    "result setup_slack_ns 497.45\nresult antenna_nets 0\n",
    "result setup_slack_ns 497.45\nresult hold_slack_ns x0.066\nresult antenna_nets 0\n",
    "result setup_slack_ns INF\nresult hold_slack_ns 0.066\nresult antenna_nets 0\n",
    "",
])
def test_results_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_results(text, "slow")


def test_worst_corner_either_order():
    slow = {"setup_slack_ns": 12.5, "hold_slack_ns": 0.3, "antenna_nets": 0}
    fast = {"setup_slack_ns": 14.0, "hold_slack_ns": -0.2, "antenna_nets": 3}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(corners) == {"setup_slack_ns": 12.5, "hold_slack_ns": -0.2, "antenna_nets": 3}


def test_routing_violations_counted(tmp_path):
    assert flow.routing_violations(*route_files(tmp_path, 2, 2)) == 2


def test_routing_report_disagrees(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(*route_files(tmp_path, 0, 2))


def test_routing_report_missing(tmp_path):
    reports, logs = route_files(tmp_path, 0, 0)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.routing_violations(reports, logs)
