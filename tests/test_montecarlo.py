"""model/montecarlo.py: the draw, the wells off the model's sweep and the Monte Carlo's statistics."""

from pathlib import Path

import numpy as np
import pytest

import montecarlo as mc

CASES = Path(__file__).parent / "cases"


def test_sigma_reduction_known_answer_and_swap():
    wells = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    rails = 3 * wells + 100
    assert mc.sigma_reduction(rails, wells) == pytest.approx(3.0)
    assert mc.sigma_reduction(wells, rails) == pytest.approx(1 / 3)


def test_sigma_reduction_garbled_fails():
    with pytest.raises(mc.McError):
        mc.sigma_reduction([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(mc.McError):
        mc.sigma_reduction([1.0, 2.0, 3.0], [1.0, float("nan"), 2.0])
    with pytest.raises(mc.McError):
        mc.sigma_reduction([1.0, 2.0, 3.0], [5.0, 5.0, 5.0])
    with pytest.raises(mc.McError):
        mc.sigma_reduction([], [])


def test_bootstrap_contains_the_estimate_and_repeats():
    rng = np.random.Generator(np.random.PCG64(7))
    rails = rng.normal(280, 15, 200)
    wells = 280 + (rails - 280) / 2.5 + rng.normal(0, 3, 200)
    point = mc.sigma_reduction(rails, wells)
    low, high = mc.bootstrap_interval(rails, wells, seed=11)
    assert low < point < high
    assert high - low > 0.01
    assert mc.bootstrap_interval(rails, wells, seed=11) == (low, high)
    assert mc.bootstrap_interval(rails, wells, seed=12) != (low, high)


def test_bootstrap_of_a_swapped_pair_is_the_inverse():
    rng = np.random.Generator(np.random.PCG64(3))
    rails = rng.normal(280, 15, 100)
    wells = rng.normal(280, 5, 100)
    low, high = mc.bootstrap_interval(rails, wells, seed=1)
    inv_low, inv_high = mc.bootstrap_interval(wells, rails, seed=1)
    assert inv_low == pytest.approx(1 / high, rel=1e-6) and inv_high == pytest.approx(1 / low, rel=1e-6)


def test_corner_sigma_known_answer_and_swapped_corners():
    assert mc.corner_sigma(0.036, -0.042) == pytest.approx(0.013)
    with pytest.raises(mc.McError):
        mc.corner_sigma(-0.042, 0.036)


def test_choose_draw():
    corners = {"n": 0.013, "p": 0.031}
    source, sigma, reason = mc.choose_draw({"n": 0.003, "p": 0.012}, corners)
    assert source == "corners" and sigma == corners and "outside" in reason
    source, sigma, _ = mc.choose_draw({"n": 0.012, "p": 0.033}, corners)
    assert source == "mc" and sigma == {"n": 0.012, "p": 0.033}
    # one device short is enough to refuse the mc section, in either order
    assert mc.choose_draw({"n": 0.013, "p": 0.005}, corners)[0] == "corners"
    assert mc.choose_draw({"n": 0.002, "p": 0.031}, corners)[0] == "corners"


def test_draw_fixed_seed_and_spread():
    dn, dp = mc.draw(4000, 0.01, 0.03, seed=5)
    again = mc.draw(4000, 0.01, 0.03, seed=5)
    assert np.array_equal(dn, again[0]) and np.array_equal(dp, again[1])
    assert np.std(dn) == pytest.approx(0.01, rel=0.05) and np.std(dp) == pytest.approx(0.03, rel=0.05)
    assert abs(np.corrcoef(dn, dp)[0, 1]) < 0.05
    with pytest.raises(mc.McError):
        mc.draw(1, 0.01, 0.03)
    with pytest.raises(mc.McError):
        mc.draw(10, 0.0, 0.03)


def test_wells_from_sweep():
    grid = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    values = 5.0 * grid
    assert mc.wells_from_sweep(grid, values, [0.05, -0.15]) == pytest.approx([0.25, -0.75])
    assert mc.wells_from_sweep(grid[::-1], values[::-1], [0.05]) == pytest.approx([0.25])
    with pytest.raises(mc.McError):
        mc.wells_from_sweep(grid, values, [0.25])
    with pytest.raises(mc.McError):
        mc.wells_from_sweep(grid, values, [float("nan")])
    with pytest.raises(mc.McError):
        mc.wells_from_sweep(grid, np.where(grid > 0, np.nan, values), [0.0])
    with pytest.raises(mc.McError):
        mc.wells_from_sweep([0.0, 0.0, 0.1], [0.0, 0.1, 0.2], [0.05])


def test_edge_hits_each_side():
    values = [-0.517, -0.514, -0.3, 0.0, 0.38, 0.3823]
    assert mc.edge_hits(values, -0.5175, 0.3823) == (2, 2)
    assert mc.edge_hits(values, -0.5175, 0.3823, tol=0.001) == (1, 1)
    assert mc.edge_hits([0.1, 0.2], -0.5, 0.4) == (0, 0)
    with pytest.raises(mc.McError):
        mc.edge_hits(values, 0.3823, -0.5175)


def test_dies_table_round_trip(tmp_path):
    rows = [(1, 10.0, 20.0, 6.0, 13.0, 0.05, 1.3, 270.1, 280.0, 0.1, -0.1, 287.4),
            (2, -10.0, -20.0, -6.0, -13.0, -0.05, 1.45, 300.2, 295.0, -0.1, 0.1, 287.4)]
    path = tmp_path / "dies.csv"
    mc.write_dies(path, rows)
    dies = mc.read_dies(path)
    assert dies["f_sumwell_mhz"] == pytest.approx([280.0, 295.0]) and dies["die"] == pytest.approx([1, 2])
    with pytest.raises(mc.McError):
        mc.write_dies(path, [rows[0][:-1]])


def test_dies_table_whole():
    dies = mc.read_dies(CASES / "dies_ok.csv")
    assert mc.sigma_reduction(dies["f_rails_mhz"], dies["f_sumwell_mhz"]) > 1


@pytest.mark.parametrize("name", ["dies_missing_frequency.csv", "dies_unparsed.csv", "dies_nan.csv", "no_such_dies.csv"])
def test_dies_table_garbled_fails(name):
    with pytest.raises(mc.McError):
        mc.read_dies(CASES / name)
