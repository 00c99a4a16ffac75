"""The model's parameter fits (model/params.py) and the model bench's readers (benches/model.py)."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


params = load("model_params_under_test", "model/params.py")
bench = load("model_bench_under_test", "benches/model.py")


# -- squarer -----------------------------------------------------------------------------------

WIDE = (1.0, 1.0, 1.0)      # ZS, ZN, ZP far beyond the record: the plain square


def test_translinear_law_is_square_then_tangent():
    assert params.translinear(np.array([0.03, -0.03]), 0.05) == pytest.approx([9e-4, 9e-4])
    # beyond ZS the law goes on along its tangent: 2*ZS*|z| - ZS^2
    assert params.translinear(np.array([0.1, -0.1]), 0.05) == pytest.approx([7.5e-3, 7.5e-3])


def test_squarer_fit_recovers_known_parameters():
    x = np.arange(-0.25, 0.2501, 0.005)
    isq = params.squarer(x, 1.2e-5, 0.004, -2e-9, 3e-9, *WIDE)
    fit = params.fit_squarer(x, isq, 0.15)
    assert fit["g"] == pytest.approx(1.2e-5, rel=0.02)
    assert fit["x0"] == pytest.approx(0.004, abs=3e-4)     # the sign of the input offset is kept
    assert fit["i0"] == pytest.approx(-2e-9, abs=0.3e-9)


def test_squarer_fit_recovers_follower_and_translinear_ranges():
    x = np.arange(-0.15, 0.1501, 0.005)
    isq = params.squarer(x, 4e-5, 0.003, 1e-9, 2e-9, 0.06, 0.03, 0.5)
    fit = params.fit_squarer(x, isq, 0.15)
    assert np.max(np.abs(params.squarer(x, *(fit[k] for k in ("g", "x0", "i0", "s", "zs", "zn", "zp"))) - isq)) < 1e-9
    assert fit["zn"] == pytest.approx(0.03, rel=0.1)        # the narrow side is the negative one
    assert fit["zn"] < fit["zp"]


def test_squarer_fit_gain_is_not_off_by_two():
    x = np.arange(-0.15, 0.1501, 0.005)
    one = params.fit_squarer(x, params.squarer(x, 1e-5, 0, 0, 1e-9, *WIDE), 0.15)
    two = params.fit_squarer(x, params.squarer(x, 2e-5, 0, 0, 1e-9, *WIDE), 0.15)
    assert two["g"] / one["g"] == pytest.approx(2.0, rel=0.02)


def test_squarer_fit_refuses_a_straight_line_and_bad_records():
    x = np.arange(-0.15, 0.1501, 0.005)
    with pytest.raises(params.ParamError):
        params.fit_squarer(x, 1e-7 * x, 0.15)
    bad = params.squarer(x, 1e-5, 0, 0, 1e-9, *WIDE)
    bad[3] = math.nan
    with pytest.raises(params.ParamError):
        params.fit_squarer(x, bad, 0.15)
    with pytest.raises(params.ParamError):
        params.fit_squarer(x[:5], params.squarer(x[:5], 1e-5, 0, 0, 1e-9, *WIDE), 0.15)
    with pytest.raises(params.ParamError):
        params.fit_squarer(x, params.squarer(x, 1e-5, 0, 0, 1e-9, *WIDE)[:-1], 0.15)
    with pytest.raises(params.ParamError):
        params.fit_squarer([], [], 0.15)


def test_squarer_fit_drops_a_start_that_overflows(monkeypatch):
    # a start whose search runs a range past what a float holds is dropped; the others still give
    # the known answer
    x = np.arange(-0.25, 0.2501, 0.005)
    isq = params.squarer(x, 1.2e-5, 0.004, -2e-9, 3e-9, *WIDE)
    real = params.least_squares
    calls = []

    def first_overflows(*args, **kwargs):
        calls.append(1)
        if len(calls) == 1:
            raise OverflowError("math range error")
        return real(*args, **kwargs)

    monkeypatch.setattr(params, "least_squares", first_overflows)
    fit = params.fit_squarer(x, isq, 0.15)
    assert len(calls) == len(params.SQUARER_STARTS)
    assert fit["g"] == pytest.approx(1.2e-5, rel=0.02)
    assert fit["x0"] == pytest.approx(0.004, abs=3e-4)
    assert fit["i0"] == pytest.approx(-2e-9, abs=0.3e-9)


def test_squarer_fit_fails_when_every_start_overflows(monkeypatch):
    x = np.arange(-0.25, 0.2501, 0.005)
    isq = params.squarer(x, 1.2e-5, 0.004, -2e-9, 3e-9, *WIDE)

    def overflows(*args, **kwargs):
        raise OverflowError("math range error")

    monkeypatch.setattr(params, "least_squares", overflows)
    with pytest.raises(params.ParamError, match="overflowed"):
        params.fit_squarer(x, isq, 0.15)


def test_squarer_fit_refuses_a_poor_fit():
    x = np.arange(-0.15, 0.1501, 0.005)
    wavy = params.squarer(x, 1e-5, 0, 0, 1e-9, *WIDE) + 20e-9 * np.sin(200 * x)
    with pytest.raises(params.ParamError):
        params.fit_squarer(x, wavy, 0.15)


# -- limiter -----------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [5.567, -5.094])
def test_limiter_fit_recovers_known_edges(slope):
    x = np.arange(-0.25, 0.2501, 0.005)
    v = params.limiter(0.003 + slope * x, -0.516, 0.385, 0.009, 0.012)
    fit = params.fit_limiter(x, v, slope)
    assert fit["vos"] == pytest.approx(0.003, abs=2e-4)
    assert fit["lo"] == pytest.approx(-0.516, abs=1e-3)
    assert fit["hi"] == pytest.approx(0.385, abs=1e-3)
    assert fit["kl"] == pytest.approx(0.009, rel=0.05)
    assert fit["kh"] == pytest.approx(0.012, rel=0.05)


def test_limiter_edges_are_not_swapped():
    x = np.arange(-0.25, 0.2501, 0.005)
    fit = params.fit_limiter(x, params.limiter(5.5 * x, -0.3, 0.1, 0.005, 0.005), 5.5)
    assert fit["lo"] < 0 < fit["hi"]
    assert fit["lo"] == pytest.approx(-0.3, abs=1e-3) and fit["hi"] == pytest.approx(0.1, abs=1e-3)


def test_limiter_fit_needs_both_edges_in_the_record():
    x = np.arange(-0.25, 0.02, 0.005)   # never reaches the forward edge
    with pytest.raises(params.ParamError):
        params.fit_limiter(x, params.limiter(5.5 * x, -0.516, 0.385, 0.009, 0.012), 5.5)
    with pytest.raises(params.ParamError):
        params.fit_limiter(x, np.zeros_like(x), 5.5)
    with pytest.raises(params.ParamError):
        params.fit_limiter(x, 5.5 * x, 0.0)


# -- output resistance, step, network ------------------------------------------------------------

def test_output_resistance_known_and_refused():
    assert params.output_resistance(0.3, 0.2999, 10e-6) == pytest.approx(10.0)
    with pytest.raises(params.ParamError):
        params.output_resistance(0.2999, 0.3, 10e-6)    # rose under load
    with pytest.raises(params.ParamError):
        params.output_resistance(0.3, 0.2999, 0.0)
    with pytest.raises(params.ParamError):
        params.output_resistance("garbled", 0.2999, 10e-6)


def first_order_step(start, final, sr, tau, step_at=100e-9, end=3e-6, dt=1e-9):
    """A slew-limited first-order response, integrated as the model writes it."""
    t = np.arange(0, end, dt)
    v = np.empty_like(t)
    v[0] = start
    for k in range(1, t.size):
        target = final if t[k] >= step_at else start
        v[k] = v[k - 1] + dt * sr * math.tanh((target - v[k - 1]) / (sr * tau))
    return t, v


@pytest.mark.parametrize("start, final", [(-0.3, 0.3), (0.3, -0.3)])
def test_slew_rate_and_time_constant_known_both_directions(start, final):
    t, v = first_order_step(start, final, 1.5e6, 10e-9)       # slew far longer than the tail
    assert params.slew_rate(t, v, 100e-9) == pytest.approx(1.5e6, rel=0.03)
    t, v = first_order_step(start, final, 1e9, 100e-9)     # no slew: a plain exponential
    assert params.time_constant(t, v, 100e-9) == pytest.approx(100e-9, rel=0.05)


@pytest.mark.parametrize("start, final", [(-0.3, 0.3), (0.3, -0.3)])
def test_step_fit_recovers_slew_and_tau_together(start, final):
    t, v = first_order_step(start, final, 1.5e6, 300e-9)      # slew and tail comparable
    fit = params.fit_step(t[::5], v[::5], 100e-9)
    assert fit["sr"] == pytest.approx(1.5e6, rel=0.03)
    assert fit["tau"] == pytest.approx(300e-9, rel=0.03)


def test_step_refuses_unsettled_or_flat_records():
    t, v = first_order_step(0.0, 0.3, 1e5, 100e-9, end=1e-6)   # still slewing at the end
    with pytest.raises(params.ParamError):
        params.time_constant(t, v, 100e-9)
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(params.ParamError):
        params.slew_rate(t, np.full_like(t, 0.2), 100e-9)
    with pytest.raises(params.ParamError):
        params.slew_rate(t[::-1], np.linspace(0, 0.3, t.size), 100e-9)


def test_resistance_known_and_refused():
    assert params.resistance(0.6, 0.5, 0.5e-6) == pytest.approx(200e3)
    assert params.resistance(0.5, 0.6, -0.5e-6) == pytest.approx(200e3)
    with pytest.raises(params.ParamError):
        params.resistance(0.6, 0.5, 0.0)


# -- the bench's readers -----------------------------------------------------------------------

def test_largest_difference_picks_the_worst_in_either_order():
    x = np.array([-0.1, 0.0, 0.1])
    a, b = np.array([0.0, 0.010, 0.0]), np.array([0.0, 0.0, 0.020])
    assert bench.largest_difference(x, a, x, b) == pytest.approx((0.020, 0.1))
    assert bench.largest_difference(x, b, x, a) == pytest.approx((0.020, 0.1))
    assert bench.largest_difference(x, a[::-1], x, b[::-1] * 0) == pytest.approx((0.010, 0.0))
    with pytest.raises(bench.ModelError):
        bench.largest_difference(x, a, x + 0.005, b)


def test_table_reads_columns_and_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text(" v-sweep x vpw\n 0.1 -0.2 0.385\n 0.2 -0.1 0.3\n")
    x, vpw = bench.table(good, ["x", "vpw"])
    assert list(x) == [-0.2, -0.1] and list(vpw) == [0.385, 0.3]
    with pytest.raises(bench.ModelError):
        bench.table(good, ["y"])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(" v-sweep x vpw\n 0.1 -0.2 nan?\n")
    with pytest.raises(bench.ModelError):
        bench.table(garbled, ["x", "vpw"])
    with pytest.raises(bench.ModelError):
        bench.table(tmp_path / "missing.csv", ["x"])


def test_printed_and_corner_values_refuse_missing_lines():
    assert bench.printed("vsn = 5.2e-01\nvsg = 8.1e-01\n", ["vsn", "vsg"]) == {"vsn": 0.52, "vsg": 0.81}
    with pytest.raises(bench.ModelError):
        bench.printed("vsn = 5.2e-01\n", ["vsn", "vsg"])
    header = ".temp 27\n.param vdd=1.8\n.param vneg=-0.8\n.param vddl=1.4\n"
    assert bench.corner_values(header) == {"vdd": 1.8, "vneg": -0.8, "vddl": 1.4, "temp": 27.0}
    with pytest.raises(bench.ModelError):
        bench.corner_values(header.replace(".temp 27\n", ""))
