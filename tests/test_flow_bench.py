"""flow/run.py: the figures it reads from the flow's logs and the timing reports."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run as flow  # noqa: E402

ROUTE = """[INFO DRT-0199]   Number of violations = 19.
[INFO DRT-0199]   Number of violations = 26.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def test_route_and_antenna_take_the_last():
    assert flow.route_violations(ROUTE) == 3
    assert flow.antenna_violations(ROUTE) == 1


def test_route_and_antenna_missing():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO GRT-0012] Found 0 antenna violations.\n")
    with pytest.raises(ValueError):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_worst_slack_signs_and_kinds():
    text = "worst slack max 12.7423\nworst slack min -0.0604\n"
    assert flow.worst_slack(text, "max") == pytest.approx(12.7423)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0604)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max INF\n", "worst slack max nan\n", "worst slack max\n"])
def test_worst_slack_fails(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text, "max")
