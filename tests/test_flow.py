import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402
from measure.channel import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def slack_text():
    return (CASES / "flow_corner_slack.rpt").read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow").replace("corner other", "corner fast")


def test_corner_slack_case():
    slacks = flow.corner_slacks(slack_text())
    assert slacks == {
        ("slow", "setup"): pytest.approx(12.4210),
        ("slow", "hold"): pytest.approx(-0.0420),
        ("fast", "setup"): pytest.approx(11.8730),
        ("fast", "hold"): pytest.approx(0.1568),
    }
    assert flow.worst(slacks, "setup") == pytest.approx(11.8730)
    assert flow.worst(slacks, "hold") == pytest.approx(-0.0420)


def test_worst_corner_in_both_orders():
    # the case has the worst setup at fast and the worst hold at slow, the swap the other way round
    for text in (slack_text(), swap_corners(slack_text())):
        slacks = flow.corner_slacks(text)
        assert flow.worst(slacks, "setup") == pytest.approx(11.8730)
        assert flow.worst(slacks, "hold") == pytest.approx(-0.0420)
    swapped = flow.corner_slacks(swap_corners(slack_text()))
    assert swapped["fast", "hold"] == pytest.approx(-0.0420)
    assert swapped["slow", "setup"] == pytest.approx(11.8730)


@pytest.mark.parametrize("first, second", [("0.2500", "0.1250"), ("0.1250", "0.2500")])
def test_worst_group_in_both_orders(first, second):
    text = slack_text().replace("0.4714", first).replace("0.1568", second)
    assert flow.corner_slacks(text)["fast", "hold"] == pytest.approx(0.125)


def test_missing_section_fails():
    text = slack_text()
    text = text[: text.index("corner fast hold")]
    with pytest.raises(MeasureError, match="no hold slack at the fast corner"):
        flow.corner_slacks(text)


def test_section_without_slack_fails():
    text = slack_text().replace("asynchronous                            0.4714\n", "").replace(
        "clk                                     0.1568\n", ""
    )
    with pytest.raises(MeasureError, match="no hold slack at the fast corner"):
        flow.corner_slacks(text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("0.1568", "0.15x8"),
        ("0.1568", "INF"),
        ("corner slow hold", "corner typical hold"),
        ("corner fast setup", "corner slow setup"),
    ],
)
def test_garbled_slack_report_fails(old, new):
    with pytest.raises(MeasureError):
        flow.corner_slacks(slack_text().replace(old, new))


def test_empty_slack_report_fails():
    with pytest.raises(MeasureError):
        flow.corner_slacks("")


def test_route_case():
    assert flow.route_violations((CASES / "flow_route.json").read_text()) == 3


@pytest.mark.parametrize(
    "text",
    [
        '{"detailedroute__route__drc_errors__iter:0": 5}',
        '{"detailedroute__route__drc_errors": "0"}',
        '{"detailedroute__route__drc_errors": null}',
        '{"detailedroute__route__drc_errors": 0.5}',
        '{"detailedroute__route__drc_errors": 0',
        "[]",
        "",
    ],
)
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(MeasureError):
        flow.route_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        flow.read(tmp_path / "6_corner_slack.rpt")


def test_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "orfs")
