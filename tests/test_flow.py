# ----------------------------------------------------------------------------
# test_flow.py : router markers and slack of the flow bench
# ----------------------------------------------------------------------------
import pytest

from bamtiq import flow
from bamtiq.measure import MeasurementError
from conftest import CASES

FLOW = CASES / "flow"


def text(name):
    return (FLOW / name).read_text()


def test_violations_last_count_clean():
    # 62, 12 and 0 over the iterations, empty report
    assert flow.router_violations(text("route_clean.log"), "") == 0


def test_violations_agree_with_report():
    assert flow.router_violations(text("route_two.log"), text("route_two.rpt")) == 2


def test_violations_without_report():
    assert flow.router_violations(text("route_two.log"), None) == 2


def test_violations_report_disagrees():
    with pytest.raises(MeasurementError):
        flow.router_violations(text("route_clean.log"), text("route_two.rpt"))


def test_violations_garbled_log():
    with pytest.raises(MeasurementError):
        flow.router_violations(text("route_garbled.log"), None)


def test_violations_empty_log():
    with pytest.raises(MeasurementError):
        flow.router_violations("", "")


def test_corner_slack_known_answer():
    assert flow.corner_slack(text("timing_slow.log")) == pytest.approx((3.4768, 0.3259))


def test_corner_slack_missing_hold():
    with pytest.raises(MeasurementError):
        flow.corner_slack(text("timing_no_hold.log"))


def test_corner_slack_not_a_number():
    with pytest.raises(MeasurementError):
        flow.corner_slack(text("timing_garbled.log"))


def test_corner_slack_unconstrained():
    with pytest.raises(MeasurementError):
        flow.corner_slack(text("timing_unconstrained.log"))


def test_corner_slack_printed_twice():
    with pytest.raises(MeasurementError):
        flow.corner_slack(text("timing_slow.log") + "hold_slack = 0.1\n")


def test_worst_slack_both_orders():
    slow_worse = {"slow": (1.0, 0.3), "fast": (2.0, 0.1)}
    fast_worse = {"slow": (2.0, 0.1), "fast": (1.0, 0.3)}
    assert flow.worst_slack(slow_worse) == pytest.approx((1.0, 0.1))
    assert flow.worst_slack(fast_worse) == pytest.approx((1.0, 0.1))


def test_worst_slack_keeps_sign():
    assert flow.worst_slack({"slow": (-0.5, 0.2), "fast": (0.5, -0.1)}) == pytest.approx((-0.5, -0.1))


def test_worst_slack_missing_corner():
    with pytest.raises(MeasurementError):
        flow.worst_slack({"slow": (1.0, 0.3)})
