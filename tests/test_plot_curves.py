"""doc/plot_curves.py: the corner's conditions read from the run deck for the title."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import plot_curves  # noqa: E402

DECK = "* run at ss_cold\n.temp -40\n.param vdd=1.71\n.param vneg=-0.76\n.param vddl=1.4\n"


def test_conditions_known_answer():
    assert plot_curves.conditions(DECK) == {"temp": -40.0, "vdd": 1.71, "vneg": -0.76, "vddl": 1.4}


def test_a_missing_condition_fails():
    with pytest.raises(SystemExit):
        plot_curves.conditions(DECK.replace(".param vneg=-0.76\n", ""))
    with pytest.raises(SystemExit):
        plot_curves.conditions(DECK.replace(".temp -40\n", ""))


def test_a_garbled_record_fails(tmp_path):
    bad = tmp_path / "curves.csv"
    bad.write_text("0 1 2\n" * 20)
    with pytest.raises(SystemExit):
        plot_curves.load(bad)
    with pytest.raises(SystemExit):
        plot_curves.load(tmp_path / "none.csv")
