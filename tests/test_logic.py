"""benches/logic.py: reading the logic benches' counts."""

import pytest

import logic


def test_count_known_answer():
    log = "rule R1 exercised 2 times\nfailures = 3\n"
    assert logic.count(log, "failures") == 3


def test_count_missing_duplicated_or_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.count("rule R1 exercised 2 times\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.count("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.count("failures = x\n", "failures")


def test_other_names_are_not_taken():
    assert logic.count("failures_rtl = 5\nfailures = 1\n", "failures") == 1


def test_a_bench_that_does_not_compile_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module bad; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run(bad, [], tmp_path)


def test_counts_of_the_two_runs_add_up_in_either_order():
    totals = {"failures": 0, "reset_unknown": 0}
    logic.add_count(totals, "failures", 2)
    logic.add_count(totals, "failures", 0)
    assert totals == {"failures": 2, "reset_unknown": 0}
    totals = {"failures": 0, "reset_unknown": 0}
    logic.add_count(totals, "failures", 0)
    logic.add_count(totals, "failures", 3)
    logic.add_count(totals, "reset_unknown", 1)
    assert totals == {"failures": 3, "reset_unknown": 1}
    with pytest.raises(logic.LogicError):
        logic.add_count(totals, "failure", 1)
