import pathlib

import pytest

from fumir import trim_flow

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_corner():
    figures = trim_flow.corner_figures(text("trim_flow_corner.log"))
    assert figures == {"check_setup": 0, "setup": pytest.approx(3.4194, abs=1e-4),
                       "hold": pytest.approx(0.2576, abs=1e-4), "electrical": 0, "antenna": 0}


def test_corner_problems_are_counted():
    figures = trim_flow.corner_figures(text("trim_flow_corner_unconstrained.log"))
    # two unconstrained endpoints and the warning above them
    assert figures["check_setup"] == 3
    assert figures["setup"] == pytest.approx(-0.125)
    assert figures["hold"] == pytest.approx(0.088)
    assert figures["electrical"] == 3
    # nets, not pins
    assert figures["antenna"] == 3


def test_untimed_corner_fails():
    with pytest.raises(trim_flow.FlowError, match="no path timed"):
        trim_flow.corner_figures(text("trim_flow_corner_untimed.log"))


@pytest.mark.parametrize("cut", ["@end", "@hold", "@electrical", "[INFO ANT-0002]", "@check_setup end"])
def test_corner_with_a_missing_line_fails(cut):
    lines = [line for line in text("trim_flow_corner.log").splitlines() if not line.startswith(cut)]
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_figures("\n".join(lines))


def test_corner_error_fails():
    with pytest.raises(trim_flow.FlowError, match="error"):
        trim_flow.corner_figures("[ERROR STA-0001] cannot read\n" + text("trim_flow_corner.log"))


def test_garbled_slack_fails():
    garbled = text("trim_flow_corner.log").replace("@setup 3.4193821107919575e-9", "@setup INF")
    with pytest.raises(trim_flow.FlowError):
        trim_flow.corner_figures(garbled)


def test_route_takes_the_last_count():
    assert trim_flow.route_violations(text("trim_flow_route.log"), "") == 2


def test_route_report_that_lists_more_wins():
    assert trim_flow.route_violations(text("trim_flow_route.log"), text("trim_flow_route_drc.rpt")) == 3
    clean = text("trim_flow_route.log").replace("= 2.", "= 0.")
    assert trim_flow.route_violations(clean, "") == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
