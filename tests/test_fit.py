"""model/fit.py: body-effect fit, the law, the networks and their failure modes."""

import os
import stat

import numpy as np
import pytest

import fit

ROOT = fit.ROOT


# ---------------------------------------------------------------- fit and law, no simulator

@pytest.mark.parametrize("vto, gamma, phi2", [(0.52, 0.28, 0.60), (0.62, 0.45, 0.85)])
def test_synthetic_body_effect_recovered(vto, gamma, phi2):
    vt = fit.body_law(fit.VBS, vto, gamma, phi2)
    got = fit.fit_body(fit.VBS, vt)
    assert got["gamma"] == pytest.approx(gamma, rel=0.01)
    assert got["phi2f"] == pytest.approx(phi2, rel=0.01)
    assert got["vto"] == pytest.approx(vto, abs=1e-4)
    assert got["a1"] == pytest.approx(2 * np.sqrt(phi2) / gamma, rel=0.01)
    assert got["a2"] == pytest.approx(1 / gamma ** 2, rel=0.01)
    assert got["resid_max_v"] < 1e-5


def test_fit_rejects_too_few_or_bad_points():
    with pytest.raises(fit.FitError):
        fit.fit_body(fit.VBS[:3], fit.body_law(fit.VBS[:3], 0.5, 0.3, 0.6))
    vt = fit.body_law(fit.VBS, 0.5, 0.3, 0.6)
    vt[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_body(fit.VBS, vt)


def test_equation_known_answer_and_sign():
    # x = 0.1 V, A1 = 2, A2 = 3: 0.2 - 0.03 = 0.17 V of forward p-well bias
    assert fit.equation("n", 0.1, a1=2, a2=3) == pytest.approx(0.17, abs=1e-12)
    # a negative shift (fast die) asks reverse bias; a swapped quadratic sign gives -0.17
    assert fit.equation("n", -0.1, a1=2, a2=3) == pytest.approx(-0.23, abs=1e-12)
    # n-well: forward bias lowers VNW from VDDL
    assert fit.equation("p", 0.1, vddl=1.4, a1=2, a2=3) == pytest.approx(1.23, abs=1e-12)
    assert fit.equation("p", -0.1, vddl=1.4, a1=2, a2=3) == pytest.approx(1.63, abs=1e-12)
    # the law inverts the body effect: Vt(VBS = law(x)) = Vto - x
    vto, gamma, phi2 = 0.5, 0.3, 0.6
    for x in (-0.05, 0.04):
        vbs = fit.law(x, 2 * np.sqrt(phi2) / gamma, 1 / gamma ** 2)
        assert fit.body_law(np.array([vbs]), vto, gamma, phi2)[0] == pytest.approx(vto - x, abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.equation("q", 0.1, a1=2, a2=3)


def test_network_known_answer():
    # unit 100 kOhm (head 500 ohm + 497.5 ohm/um), A1 = 2.5, A2 = 4 /V, G = 25000 /A
    r_unit, res_a = 100e3, 500.0
    res_b = (r_unit - res_a) / fit.RES_L
    net = fit.choose_network({"a1": 2.5, "a2": 4.0}, r_unit, res_a, res_b, 25000.0)
    assert net["r1_units"] == 3                       # 3.5 * 3 * 100k >= 1 MOhm, 2 units is not
    assert net["rf_units"] == 7                       # 750k = 7 units + a half unit
    assert net["rf_frac_l_um"] == pytest.approx((50e3 - res_a) / res_b, abs=fit.L_GRID)
    assert net["a1_net"] == pytest.approx(2.5, rel=fit.A1_TOL)
    assert net["r1_ohm"] + net["rf_ohm"] >= fit.RNET_MIN
    assert net["rx_ohm_target"] == pytest.approx(np.sqrt(net["rf_ohm"] * 25000.0 / 4.0), rel=1e-9)
    assert net["rx_ohm"] == pytest.approx(net["rx_ohm_target"], rel=0.002)


def test_garbled_scalar_output_fails():
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.parse_scalars("fit_vsn = 0.5x1\n", ["fit_vsn"])
    with pytest.raises(fit.FitError, match="lacks"):
        fit.parse_scalars("vsn = 0.5\n", ["fit_vsn"])
    with pytest.raises(fit.FitError, match="not a number"):
        fit.parse_scalars("fit_vsn = nan\n", ["fit_vsn"])


def test_garbled_sweep_output_fails():
    grid = np.array([0.0, 0.1, 0.2])
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.parse_sweep("0.0 0.5\n0.1 0.4 0.3\n0.2 0.3\n", grid, "t")
    with pytest.raises(fit.FitError, match="rows"):
        fit.parse_sweep("0.0 0.5\n0.1 0.4\n", grid, "t")
    with pytest.raises(fit.FitError, match="grid"):
        fit.parse_sweep("0.0 0.5\n0.1 0.4\n0.3 0.3\n", grid, "t")


def test_equivalent_current_known_answer():
    # a unit with Vt = 0.6 V + 48 mV * ln(I / 1 uA): the sensor reads 0.6 + 48 mV * ln(0.8),
    # so one unit reads it at 0.8 uA, not at the units' mean 0.85 uA (nor at 1.6 or 0.4 uA)
    def vt_at(i):
        return 0.6 + 0.048 * np.log(i / 1e-6)
    got = fit.equivalent_current("p", 0.85e-6, 0.6 + 0.048 * np.log(0.8), vt_at)
    assert got == pytest.approx(0.8e-6, rel=1e-3)
    # a sensor output above the unit's at its mean current takes more current, not less
    assert fit.equivalent_current("p", 0.85e-6, 0.6 + 0.048 * np.log(0.9), vt_at) == pytest.approx(0.9e-6, rel=1e-3)


def test_equivalent_current_garbled_fails():
    with pytest.raises(fit.FitError, match="mean current"):
        fit.equivalent_current("p", 0.0, 0.6, lambda i: 0.6)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.equivalent_current("p", 1e-6, 0.7, lambda i: 0.6 - 0.048 * np.log(i / 1e-6))
    # an output that only a current twice the mean reads: the cell is not what the fit expects
    with pytest.raises(fit.FitError, match="from the units' mean"):
        fit.equivalent_current("p", 1e-6, 0.6 + 0.048 * np.log(2.0), lambda i: 0.6 + 0.048 * np.log(i / 1e-6))


def test_sensor_units_shared_and_separate():
    n, p = fit.sensor_units("n"), fit.sensor_units("p")
    assert not n["separate"] and n["count"] == 24 and n["w"] == pytest.approx(4.0)
    assert p["separate"] and p["count"] == 48 and p["w"] == pytest.approx(1.0)


def test_sensor_units_mixed_or_shared_drains_fail(monkeypatch, tmp_path):
    unit = "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52"
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    cell = tmp_path / "cells" / "sw_sense_p.spice"
    cell.write_text(f"XU1 VSP VSP VDDL VDDL {unit}\nXU2 P2 P2 VDDL VDDL {unit}\n")
    with pytest.raises(fit.FitError, match="some units"):
        fit.sensor_units("p")
    cell.write_text(f"XU1 P1 P1 VDDL VDDL {unit}\nXU2 P1 P1 VDDL VDDL {unit}\n")
    with pytest.raises(fit.FitError, match="share a drain"):
        fit.sensor_units("p")


# ---------------------------------------------------------------- failure modes of the runs

def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(fit.FitError, match="kit model library not found"):
        fit.simulate_vt_body("n", 2e-6)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(fit.FitError, match="PDK_ROOT is not set"):
        fit.kit_lib()


def test_garbled_simulator_fails(monkeypatch, tmp_path):
    """A simulator that exits 0 but writes garbage must fail the fit, not feed it."""
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nprintf '0.0 0.5\\n0.1 0.4q\\n' > vt.txt\necho 'fit_vt = 0.5'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    with pytest.raises(fit.FitError):
        fit.simulate_vt_body("n", 2e-6)


def test_simulator_error_fails():
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.run_ngspice("* bad deck\nv1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\n.endc\n.end\n")


def test_missing_squarer_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    with pytest.raises(fit.FitError, match="squarer.py not found"):
        fit.squarer_gain("n", 1.4)


def test_missing_fitted_json_fails(tmp_path):
    with pytest.raises(fit.FitError, match="run python3 model/fit.py"):
        fit.load_fitted(tmp_path / "fitted.json")


# ---------------------------------------------------------------- on the kit (ngspice)

@pytest.fixture(scope="module")
def fitted_run():
    return fit.fit_all()


def test_slow_die_gets_forward_bias(fitted_run):
    """ss at 125 C: both Vt higher than nominal, so both wells are forward biased."""
    values = fit.fitted_values(fitted_run)
    x = fit.vt_shift("n", "ss", 125, fitted=values)
    y = fit.vt_shift("p", "ss", 125, fitted=values)
    assert x > 0.005 and y > 0.005
    assert fit.equation("n", x, fitted=values) > 0.0
    assert fit.equation("p", y, vddl=1.4, fitted=values) < 1.4
    # and a fast die the other way
    assert fit.vt_shift("n", "ff", 125, fitted=values) < -0.005
