"""benches/spread.py: the spread ratio and the header's process swap."""

from pathlib import Path

import pytest

import spread

HEADER = """.include /kit/continuous/parameters_fet_ff.spice
.include /kit/continuous/parameters_res_low.spice
.include /kit/corners/ff.spice
.include /kit/corners/ff/specialized_cells.spice
.temp 125
"""


def test_ratio_known_answer():
    rails = {"ss": 200.0, "tt": 250.0, "ff": 300.0}      # spread 0.4
    sumwell = {"ss": 230.0, "tt": 250.0, "ff": 270.0}    # spread 0.16
    assert spread.spread_ratio(sumwell, rails) == pytest.approx(0.4)


def test_ratio_is_not_symmetric_in_its_arguments():
    rails = {"ss": 200.0, "tt": 250.0, "ff": 300.0}
    sumwell = {"ss": 230.0, "tt": 250.0, "ff": 270.0}
    assert spread.spread_ratio(rails, sumwell) == pytest.approx(2.5)


def test_swapped_corners_with_sumwell_give_a_negative_ratio():
    rails = {"ss": 200.0, "tt": 250.0, "ff": 300.0}
    over = {"ss": 270.0, "tt": 250.0, "ff": 230.0}
    assert spread.spread_ratio(over, rails) == pytest.approx(-0.4)


def test_rails_not_ordered_fail():
    with pytest.raises(spread.SpreadError):
        spread.spread_ratio({"ss": 1, "tt": 1, "ff": 1}, {"ss": 300.0, "tt": 250.0, "ff": 200.0})


def test_missing_process_fails():
    with pytest.raises(spread.SpreadError):
        spread.spread_ratio({"ss": 1.0, "tt": 1.0}, {"ss": 1.0, "tt": 2.0, "ff": 3.0})


def test_header_process_swap_keeps_passives():
    text = spread.with_process(HEADER, "ss")
    assert "parameters_fet_ss.spice" in text and "parameters_fet_ff" not in text
    assert "/kit/corners/ss.spice" in text and "/kit/corners/ss/specialized_cells.spice" in text
    assert "parameters_res_low.spice" in text


def test_header_without_a_corner_fails():
    with pytest.raises(spread.SpreadError):
        spread.with_process(".temp 125\n", "ss")


def test_figures_missing_fails():
    assert spread.figures("f_mhz = 2.5e+02\n", ["f_mhz"]) == {"f_mhz": 250.0}
    with pytest.raises(spread.SpreadError):
        spread.figures("f_mhz = failed\n", ["f_mhz"])


def test_figures_with_a_window_after_the_number():
    log = "vpw_v               =  1.853018e-01 from=  4.000000e-09 to=  4.000000e-08\n"
    assert spread.figures(log, ["vpw_v"]) == {"vpw_v": pytest.approx(0.1853018)}
    with pytest.raises(spread.SpreadError):
        spread.figures("vpw_v_other = 1.0\n", ["vpw_v"])


def test_step_change_known_answer_in_both_orders():
    coarse = {("rails", "ss"): 200.0, ("rails", "ff"): 300.0}
    fine = {("rails", "ss"): 200.2, ("rails", "ff"): 299.97}      # +0.1 % and -0.01 %
    assert spread.step_change(coarse, fine) == pytest.approx(0.1)
    swapped_fine = {("rails", "ss"): 199.98, ("rails", "ff"): 300.3}
    assert spread.step_change(coarse, swapped_fine) == pytest.approx(0.1)


def test_step_change_refuses_tables_that_differ_or_a_dead_ring():
    with pytest.raises(spread.SpreadError):
        spread.step_change({("rails", "ss"): 200.0}, {("rails", "tt"): 200.0})
    with pytest.raises(spread.SpreadError):
        spread.step_change({("rails", "ss"): 200.0}, {("rails", "ss"): 0.0})


def test_the_main_deck_takes_its_step_from_tmax():
    assert spread.uses_step((spread.ROOT / "benches" / "main.sp").read_text())
    with pytest.raises(spread.SpreadError):
        spread.uses_step("* deck\n.tran 0.1n 40n\n.end\n")
    with pytest.raises(spread.SpreadError):
        spread.uses_step("* deck\n.tran 5p 40n 0 {tmax}\n.tran 5p 40n 0 {tmax}\n")


CASES = Path(__file__).resolve().parent / "cases"


def test_ring_logs_as_ngspice_writes_them():
    ok = (CASES / "ring_meas_ok.log").read_text()
    assert spread.figures(ok, ["vpw_v", "ring_mhz"]) == {"vpw_v": pytest.approx(0.1853018),
                                                         "ring_mhz": pytest.approx(241.25)}
    failed = (CASES / "ring_meas_failed.log").read_text()
    assert spread.figures(failed, ["vnw_v"]) == {"vnw_v": pytest.approx(1.412)}
    with pytest.raises(spread.SpreadError):
        spread.figures(failed, ["vpw_v", "ring_mhz"])


def test_edge_wells_pull_each_process_toward_typical():
    # ss is slow: forward bias (VPW up, VNW under VDDL); ff is fast: reverse bias
    assert spread.edge_wells("ss") == (0.4, -0.4)
    assert spread.edge_wells("ff") == (-0.5, 0.15)
    assert spread.edge_wells("ss") != spread.edge_wells("ff")
    with pytest.raises(spread.SpreadError):
        spread.edge_wells("tt")


def test_edges_deck_holds_the_wells_it_is_given():
    deck = spread.WELLS.format(what="edges", process="ff", header="h", kit="k", root="r", tmax="5p", vpw=-0.5, vnw=0.15)
    assert "Vpw PWL 0 -0.5\n" in deck and "Vnw NWL 0 {vddl+0.15}\n" in deck
    deck = spread.WELLS.format(what="edges", process="ss", header="h", kit="k", root="r", tmax="5p", vpw=0.4, vnw=-0.4)
    assert "Vpw PWL 0 0.4\n" in deck and "Vnw NWL 0 {vddl-0.4}\n" in deck
    assert spread.uses_step(deck)


def test_rails_deck_holds_the_wells_at_the_rails():
    deck = spread.WELLS.format(what="the rails", process="tt", header="h", kit="k", root="r", tmax="5p",
                               vpw=spread.RAILS_WELLS[0], vnw=spread.RAILS_WELLS[1])
    assert "Vpw PWL 0 0\n" in deck and "Vnw NWL 0 {vddl+0}\n" in deck
