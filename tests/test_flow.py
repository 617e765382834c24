import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    assert flow.worst_slack(case("flow_timing_slow.rpt"), "max") == pytest.approx(-0.862)
    assert flow.worst_slack(case("flow_timing_slow.rpt"), "min") == pytest.approx(0.4575)
    assert flow.worst_slack(case("flow_timing_fast.rpt"), "max") == pytest.approx(1.705)
    assert flow.worst_slack(case("flow_timing_fast.rpt"), "min") == pytest.approx(0.112)


def test_worst_corner_in_both_orders():
    reports = [case("flow_timing_slow.rpt"), case("flow_timing_fast.rpt")]
    for ordered in (reports, reports[::-1]):
        assert flow.worst([flow.worst_slack(text, "max") for text in ordered]) == pytest.approx(-0.862)
        assert flow.worst([flow.worst_slack(text, "min") for text in ordered]) == pytest.approx(0.112)
    assert flow.worst([0.3, -0.2]) == flow.worst([-0.2, 0.3]) == -0.2
    with pytest.raises(flow.FlowError):
        flow.worst([])


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.4575\n",
    "worst slack max -0.8620\nworst slack max 0.1\n",
    "worst slack max INF\n",
    "worst slack max -0.86O\n",
    "wns max -0.8620\n",
])
def test_slack_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_route_violations_agree_with_the_log():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    (case("flow_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 1.\n"),
    (case("flow_route_drc.rpt"), ""),
    ("", "[INFO DRT-0199]   Number of violations = 886.\n"),
    ("\n".join(case("flow_route_drc.rpt").splitlines()[:-1]), case("flow_route.log")),
    (case("flow_route_drc.rpt").replace("srcs:", "sources:"), case("flow_route.log")),
    (case("flow_route_drc.rpt").replace("bbox = (", "bbox = "), case("flow_route.log")),
])
def test_route_violations_missing_or_garbled(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_antennas_from_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 1
    assert flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"
                                   "[INFO ANT-0002] Found 5 net violations.\n") == 5
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0001] Found 4 pin violations.\n")


def test_drc_markers_counted():
    assert flow.drc_violations(case("flow_drc.lyrdb")) == 3
    empty = case("flow_drc.lyrdb").split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
    assert flow.drc_violations(empty) == 0


@pytest.mark.parametrize("text", [
    "",
    case("flow_drc.lyrdb")[:-40],
    case("flow_drc.lyrdb").replace("<items>", "<markers>").replace("</items>", "</markers>"),
    "<other><items/></other>",
])
def test_drc_report_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(text)


def test_power_known_answer():
    assert flow.total_power_mw(case("flow_power.rpt")) == pytest.approx(5.17572)


@pytest.mark.parametrize("text", [
    "",
    case("flow_power.rpt").replace("Total ", "Sum "),
    case("flow_power.rpt") + "Total 1e-3 1e-3 1e-9 2e-3 100.0%\n",
    case("flow_power.rpt").replace("5.175720e-03", "5.17x720e-03"),
    case("flow_power.rpt").replace("5.175720e-03", "0.000000e+00"),
])
def test_power_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text)


def test_vcd_annotation():
    assert flow.vcd_annotation("vcd         16524\nunannotated     0\n") == 16524
    assert flow.vcd_annotation(case("flow_activity.rpt")) == 16540


@pytest.mark.parametrize("text", [
    "",
    "vcd 0\nunannotated 0\n",
    "vcd 16524\nunannotated\n",
    case("flow_activity.rpt").replace("unannotated     2", "unannotated     3"),
    case("flow_activity.rpt").replace("ANTENNA_2/DIODE", "mash.word[4]$_DFF_NN0_/D"),
])
def test_vcd_annotation_missing_or_partial(text):
    with pytest.raises(flow.FlowError):
        flow.vcd_annotation(text)


def test_cell_figures():
    assert flow.cell_figures("cells 4884\narea_um2 43604.3\n") == (4884, pytest.approx(43604.3))
    for text in ("cells 4884\n", "cells 4884\ncells 4884\narea_um2 1\n", "cells 4884\narea_um2 4.3e4 um2\n"):
        with pytest.raises(flow.FlowError):
            flow.cell_figures(text)


def test_activity_run():
    assert flow.activity_run(case("flow_activity.log")) == (pytest.approx(18.915), pytest.approx(10.0))
    with pytest.raises(flow.FlowError):
        flow.activity_run(case("flow_activity.log").replace("words = 14 19", "words = 16 16"))
    with pytest.raises(flow.FlowError):
        flow.activity_run(case("flow_activity.log").replace("locked_us", "lock"))


def test_electrical_known_answer():
    assert flow.electrical_violations(case("flow_electrical_some.rpt")) == {"slew": 2, "capacitance": 1, "fanout": 1}
    assert flow.electrical_violations(case("flow_electrical_none.rpt")) == {"slew": 0, "capacitance": 0, "fanout": 0}


def test_electrical_worst_corner_in_both_orders():
    corners = [{"slew": 2, "capacitance": 0, "fanout": 1}, {"slew": 0, "capacitance": 3, "fanout": 1}]
    for ordered in (corners, corners[::-1]):
        assert flow.worst_electrical(ordered) == {"slew": 2, "capacitance": 3, "fanout": 1}
    with pytest.raises(flow.FlowError):
        flow.worst_electrical([])


@pytest.mark.parametrize("text", [
    "",
    case("flow_electrical_garbled.rpt"),
    case("flow_electrical_some.rpt").replace("max cap violation count 1", "max cap violation count 2"),
    case("flow_electrical_some.rpt").replace("max fanout violation count 1\n", ""),
    case("flow_electrical_some.rpt") + "max slew violation count 2\n",
    case("flow_electrical_some.rpt").replace("max capacitance\n", "max slew\n"),
    case("flow_electrical_some.rpt").replace(" (VIOLATED)", ""),
    case("flow_electrical_none.rpt") + "u3/Y 0.18 0.50 -0.32 (VIOLATED)\n",
    case("flow_electrical_none.rpt").replace("violation count 0", "violation count none"),
])
def test_electrical_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "electrical_slow.rpt")
