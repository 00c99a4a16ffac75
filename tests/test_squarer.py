"""model/squarer.py: the squarer's design equation G = K*RN/(2*k*VDDL)."""

import math

import pytest

import squarer


def test_known_answer_n():
    # K = 1/3, RN = 4 units of 100 kOhm, k = 1/4, VDDL = 1.4 V:
    # IN = 0.35 V / 400 kOhm = 0.875 uA; G = (1/3) * 4 / (8 * 0.875 uA) = 190476 1/A
    g = squarer.gain("n", 1.4, r_unit=100e3)
    assert g == pytest.approx(190476.19, rel=1e-6)
    # a factor of 2 (the J = 2 Ix copy, or 4*IN for 8*IN) would be far outside this
    assert 0.99 * 190476 < g < 1.01 * 190476


def test_p_equals_n_and_default_unit():
    assert squarer.gain("p") == pytest.approx(squarer.gain("n"), rel=1e-12)
    # default unit is the fit's point (tt, 125 C)
    assert squarer.gain("n") == pytest.approx(
        squarer.K_OUT * 4 / (8 * 0.25 * 1.4 / (4 * squarer.R_UNIT_TT125)), rel=1e-12)


def test_gain_inverse_in_vddl_and_resistor_ratio():
    # G scales as 1/VDDL and as RN; both directions
    assert squarer.gain("n", 0.7) == pytest.approx(2 * squarer.gain("n", 1.4), rel=1e-12)
    assert squarer.gain("n", 1.4) == pytest.approx(0.5 * squarer.gain("n", 0.7), rel=1e-12)
    assert squarer.gain("n", 1.4, r_unit=2e5) == pytest.approx(
        2 * squarer.gain("n", 1.4, r_unit=1e5), rel=1e-12)


def test_isq_is_even_and_squared():
    rx = 200e3
    a = squarer.isq("n", 0.2, rx)
    assert squarer.isq("n", -0.2, rx) == pytest.approx(a, rel=1e-12)
    assert squarer.isq("n", 0.1, rx) == pytest.approx(a / 4, rel=1e-12)
    assert squarer.isq("n", 0.0, rx) == 0.0


def test_in_current():
    assert squarer.in_current(1.4, r_unit=100e3) == pytest.approx(0.875e-6, rel=1e-9)


@pytest.mark.parametrize("kind", ["x", "N", "", None, "pw"])
def test_bad_kind_fails(kind):
    with pytest.raises(squarer.SquarerError):
        squarer.gain(kind, 1.4)


@pytest.mark.parametrize("vddl", [0.0, -1.4, math.nan, math.inf, "1.4"])
def test_bad_vddl_fails(vddl):
    with pytest.raises(squarer.SquarerError):
        squarer.gain("n", vddl)


@pytest.mark.parametrize("r_unit", [0.0, -1e5, math.nan])
def test_bad_unit_fails(r_unit):
    with pytest.raises(squarer.SquarerError):
        squarer.gain("p", 1.4, r_unit=r_unit)


def test_bad_rx_fails():
    with pytest.raises(squarer.SquarerError):
        squarer.isq("n", 0.1, 0.0)
