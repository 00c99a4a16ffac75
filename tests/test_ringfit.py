"""model/ringfit.py: the ring-frequency fit, the ideal wells, the sensor map and the Vt deck's figures."""

import json
from pathlib import Path

import numpy as np
import pytest

import ringfit

CASES = Path(__file__).parent / "cases"

# a known polynomial, TERMS' order: 1 dn dn^2 vpw vpw^2 dn*vpw dp dp^2 w w^2 dp*w (MHz, V)
KNOWN = np.array([287.0, -500.0, -250.0, 48.0, 21.0, -135.0, -460.0, -640.0, -47.0, -3.0, -136.0])
SHIFTS = {"tt": (0.0, 0.0), "ss": (0.038, 0.090), "ff": (-0.040, -0.099), "sf": (-0.077, 0.087), "fs": (0.077, -0.102)}


def synthetic(coefficients=KNOWN, runs=ringfit.FIT_RUNS):
    points = []
    for process, vpw, w in runs:
        dn, dp = SHIFTS[process]
        points.append((dn, dp, vpw, w, float(ringfit.predict(coefficients, dn, dp, vpw, w)[0])))
    return points


def test_fit_recovers_a_known_polynomial():
    found = ringfit.fit(synthetic())
    assert found == pytest.approx(KNOWN, rel=1e-6, abs=1e-6)


@pytest.mark.parametrize("term, factor", [("dn", 2.0), ("vpw", -1.0), ("dp*w", -1.0), ("w^2", 2.0)])
def test_fit_tells_a_doubled_or_flipped_term(term, factor):
    changed = KNOWN.copy()
    changed[ringfit.TERMS.index(term)] *= factor
    found = ringfit.fit(synthetic(changed))
    assert found[ringfit.TERMS.index(term)] == pytest.approx(changed[ringfit.TERMS.index(term)], rel=1e-6)
    assert found[ringfit.TERMS.index(term)] != pytest.approx(KNOWN[ringfit.TERMS.index(term)], rel=0.1)


def test_residual_known_answer_and_sign():
    point = (0.0, 0.0, 0.0, 0.0, 287.0 / 1.01)       # the fit reads 1 % above this run
    assert ringfit.residuals_pct(KNOWN, [point])[0] == pytest.approx(1.0, rel=1e-9)
    low = (0.0, 0.0, 0.0, 0.0, 287.0 / 0.98)          # and 2 % below this one
    assert ringfit.residuals_pct(KNOWN, [low])[0] == pytest.approx(-2.0, rel=1e-9)


def test_fit_with_no_spare_run_fails():
    with pytest.raises(ringfit.RingFitError):
        ringfit.fit(synthetic()[:len(ringfit.TERMS)])


def test_fit_of_tt_alone_fails():
    runs = [run for run in ringfit.FIT_RUNS if run[0] == "tt"] * 3
    with pytest.raises(ringfit.RingFitError):
        ringfit.fit(synthetic(runs=runs))


def test_fit_with_a_nan_fails():
    points = synthetic()
    points[3] = points[3][:4] + (float("nan"),)
    with pytest.raises(ringfit.RingFitError):
        ringfit.fit(points)


def test_ideal_wells_return_the_ring_to_typical():
    for dn, dp in ((0.02, 0.03), (-0.02, -0.01), (0.01, -0.012)):
        vpw, w = ringfit.ideal_wells(KNOWN, dn, dp)
        assert ringfit.PW_RANGE[0] < vpw < ringfit.PW_RANGE[1]
        assert ringfit.NW_RANGE[0] < w < ringfit.NW_RANGE[1]
        assert float(ringfit.predict(KNOWN, dn, dp, vpw, w)[0]) == pytest.approx(KNOWN[0], abs=1e-9)


def test_ideal_wells_direction():
    # a slow die (Vt up) is forward-biased: VPW up, VNW below VDDL; a fast die the other way
    vpw, w = ringfit.ideal_wells(KNOWN, 0.02, 0.03)
    assert vpw > 0 and w < 0
    vpw, w = ringfit.ideal_wells(KNOWN, -0.02, -0.03)
    assert vpw < 0 and w > 0


def test_ideal_wells_clip_at_each_edge():
    assert ringfit.ideal_wells(KNOWN, 0.2, 0.0)[0] == ringfit.PW_RANGE[1]      # very slow nMOS: +0.4 V
    assert ringfit.ideal_wells(KNOWN, -0.2, 0.0)[0] == ringfit.PW_RANGE[0]     # very fast nMOS: -0.5 V
    assert ringfit.ideal_wells(KNOWN, 0.0, 0.3)[1] == ringfit.NW_RANGE[0]      # very slow pMOS: VDDL - 0.4 V
    assert ringfit.ideal_wells(KNOWN, 0.0, -0.1)[1] == ringfit.NW_RANGE[1]     # fast pMOS: VDDL + 0.15 V


def test_ideal_wells_linear_known_answer():
    linear = np.zeros(len(ringfit.TERMS))
    linear[[0, 1, 3, 6, 8]] = [300.0, -500.0, 50.0, -400.0, -40.0]
    vpw, w = ringfit.ideal_wells(linear, 0.01, -0.005)
    assert vpw == pytest.approx(0.1)       # 500*0.01/50
    assert w == pytest.approx(0.05)        # -400*dp/40: the n-well reverse-biases a fast pMOS


def test_sensor_map_known_line_and_swap():
    ring = [0.0, 0.04, -0.04, -0.08, 0.08]
    sensor = [0.5 * r + 0.002 for r in ring]
    slope, intercept, worst = ringfit.sensor_map(ring, sensor)
    assert slope == pytest.approx(0.5) and intercept == pytest.approx(0.002) and worst == pytest.approx(0, abs=1e-12)
    assert ringfit.sensor_map(sensor, ring)[0] == pytest.approx(2.0)


def test_sensor_map_garbled_fails():
    with pytest.raises(ringfit.RingFitError):
        ringfit.sensor_map([0.0, 0.1], [0.0, 0.05])
    with pytest.raises(ringfit.RingFitError):
        ringfit.sensor_map([0.0, 0.1, float("nan")], [0.0, 0.05, 0.1])


def test_parse_vts_whole_and_missing():
    vts = ringfit.parse_vts((CASES / "vt_ok.log").read_text())
    assert vts["ring_n"] == pytest.approx(0.54674021) and vts["sense_p"] == pytest.approx(0.6219242)
    with pytest.raises(ringfit.RingFitError):
        ringfit.parse_vts((CASES / "vt_missing.log").read_text())


def test_parse_vts_unparsed_or_repeated_fails():
    text = (CASES / "vt_ok.log").read_text()
    with pytest.raises(ringfit.RingFitError):
        ringfit.parse_vts(text.replace("vt_ring_p = 5.83467320e-01", "vt_ring_p = nan"))
    with pytest.raises(ringfit.RingFitError):
        ringfit.parse_vts(text.replace("vt_ring_p = 5.83467320e-01", "vt_ring_p = failed"))
    with pytest.raises(ringfit.RingFitError):
        ringfit.parse_vts(text + "vt_ring_n = 5.5e-01\n")


def test_shifts_against_tt():
    vts = {"tt": {name: 0.5 for name in ringfit.DEVICES}, "ss": {name: 0.54 for name in ringfit.DEVICES}}
    assert ringfit.shifts(vts)["ss"]["ring_p"] == pytest.approx(0.04)
    with pytest.raises(ringfit.RingFitError):
        ringfit.shifts({"ss": vts["ss"]})


def test_vt_deck_current_scales_with_width():
    deck = ringfit.vt_deck(".include x", {"n": 1e-6, "p": 2e-6}, "test")
    assert "Iring_n 0 g_ring_n 6.5e-07" in deck           # 0.65 um at 1 uA/um
    assert "Iring_p g_ring_p 0 2e-06" in deck             # 1.0 um at 2 uA/um
    assert "Isense_n 0 g_sense_n 4e-06" in deck
    assert "let vt_ring_p = 1.4 - v(g_ring_p)" in deck


def test_header_temperature_and_vddl():
    header = ".include a\n.temp 27\n.param vddl=1.4\n"
    assert ".temp 125" in ringfit.at_temperature(header) and ".temp 27" not in ringfit.at_temperature(header)
    assert ringfit.vddl_of(header) == pytest.approx(1.4)
    with pytest.raises(ringfit.RingFitError):
        ringfit.at_temperature(".include a\n")
    with pytest.raises(ringfit.RingFitError):
        ringfit.vddl_of(".temp 27\n")


def test_sensor_widths_are_the_fitted_units():
    fitted = json.loads((Path(__file__).resolve().parent.parent / "model" / "fitted.json").read_text())
    assert ringfit.DEVICES["sense_n"][1] == pytest.approx(fitted["n"]["unit_w_um"])
    assert ringfit.DEVICES["sense_p"][1] == pytest.approx(fitted["p"]["unit_w_um"])
