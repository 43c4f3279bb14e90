import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests/cases"
STA_SLOW = (CASES / "flow_sta_slow.log").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


# worst slack
def test_slacks_from_a_routed_report():
    assert flow.worst_slacks(STA_SLOW) == (8.2327, 0.5831)


@pytest.mark.parametrize("setup, hold", [(-1.25, 0.03), (0.03, -1.25), (-0.5, -2.0)])
def test_slacks_of_either_sign_keep_their_kind(setup, hold):
    text = f"worst slack max {setup:.4f}\nworst slack min {hold:.4f}\n"
    assert flow.worst_slacks(text) == (setup, hold)
    swapped = f"worst slack min {hold:.4f}\nworst slack max {setup:.4f}\n"
    assert flow.worst_slacks(swapped) == (setup, hold)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 8.2327\n",
    "worst slack min 0.5847\n",
    "worst slack max 8.2339\nworst slack min 0.58.47\n",
    "worst slack max INF\nworst slack min 0.5847\n",
    "worst slack max 1e+30\nworst slack min 0.5847\n",
    "worst slack max 8.2339\nworst slack max 7.0\nworst slack min 0.5847\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# route violations
def test_route_count_is_the_last_iteration():
    # the excerpt counts 31 violations before its last iteration clears them
    assert flow.route_violations(ROUTE_LOG, "") == 0


def test_route_count_agrees_with_its_report():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(log, DRC_REPORT) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG, DRC_REPORT),
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 1."), DRC_REPORT),
    ("Complete detail routing.\n", ""),
    (ROUTE_LOG, "Tool failed before writing its report\n"),
])
def test_route_count_that_disagrees_or_is_missing_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report)


# constraint coverage and electrical checks
def test_setup_findings_of_the_routed_design():
    assert flow.setup_findings(STA_SLOW) == flow.EXPECTED_SETUP_FINDINGS


def test_setup_findings_list_every_item():
    text = "Warning: There are 2 unconstrained endpoints.\n  strobe\n  done\nStartpoint: x\n"
    assert flow.setup_findings(text) == {("unconstrained endpoint", "strobe"),
                                         ("unconstrained endpoint", "done")}


def test_setup_findings_with_a_short_list_fail():
    with pytest.raises(flow.FlowError):
        flow.setup_findings("Warning: There are 2 unconstrained endpoints.\n  strobe\n")


def test_electrical_counts():
    assert flow.electrical_violations(STA_SLOW) == {"slew": 0, "capacitance": 0, "fanout": 0}
    text = STA_SLOW.replace("max fanout violations 0", "max fanout violations 3")
    assert flow.electrical_violations(text)["fanout"] == 3


@pytest.mark.parametrize("old, new", [
    ("max slew violations 0\n", ""),
    ("max capacitance violations 0", "max capacitance violations -"),
])
def test_missing_or_garbled_electrical_count_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(STA_SLOW.replace(old, new))


# flow variables
def test_flow_variables():
    text = "SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: /lib/ff.lib\n"
    assert flow.flow_variables(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"]) == {
        "SLOW_LIB_FILES": "/lib/ss.lib", "FAST_LIB_FILES": "/lib/ff.lib"}


@pytest.mark.parametrize("text", ["FAST_LIB_FILES: /lib/ff.lib\n", "SLOW_LIB_FILES: \n",
                                  "SLOW_LIB_FILES: /a.lib\nSLOW_LIB_FILES: /b.lib\n"])
def test_missing_flow_variable_fails(text):
    with pytest.raises(flow.FlowError):
        flow.flow_variables(text, ["SLOW_LIB_FILES"])
