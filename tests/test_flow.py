"""benches/flow.py: reading the flow's violations and OpenSTA's slacks."""

import pytest

import flow


def test_slacks_known_answer_and_sign():
    log = "== setup\nworst slack max 29.1353\n== hold\nworst slack min -0.0123\n"
    assert flow.worst_slacks(log) == (29.1353, -0.0123)


def test_slacks_missing_or_doubled_fail():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 1.0\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 1.0\nworst slack min 1.0\nworst slack max 2.0\n")


def test_violations_add_drc_and_antennas():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow.violations({"detailedroute__route__drc_errors": 3}, log) == 6


def test_violations_without_counts_fail():
    with pytest.raises(flow.FlowError):
        flow.violations({}, "[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(flow.FlowError):
        flow.violations({"detailedroute__route__drc_errors": 0}, "no antenna check here\n")


def test_corner_slack_is_the_worse_of_the_two_in_either_order():
    assert flow.corner_slack(0.973, -0.012) == -0.012
    assert flow.corner_slack(-0.012, 0.973) == -0.012
    assert flow.corner_slack(2.5, 0.16) == 0.16
