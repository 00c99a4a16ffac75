"""The model's parameters from block runs: the fits that benches/model.py applies to each record.

Each function takes the numbers that one block run recorded and returns parameters of
model/sumwell.va, with the equation it fits written beside it:

    squarer     Isq = S * ln(1 + exp((G*T(zeff) + I0) / S))              fit_squarer()
                zeff = ZN*tanh(z/ZN) (z < 0), ZP*tanh(z/ZP) (z > 0), z = x - X0
                T(z) = z^2 for |z| <= ZS, 2*ZS*|z| - ZS^2 beyond
    limiter     V = u - KH*sp((u - HI)/KH) + KL*sp((LO - u)/KL),         fit_limiter()
                u = VOS + slope*x, sp(z) = ln(1 + exp(z))
    output      ROUT = (V at no load - V at ILOAD) / ILOAD                output_resistance()
    step        dV/dt = SR*tanh((Vfinal - V) / (SR*TAU)), least squares     fit_step()
                from the first guesses SR = 0.6*|swing| / (t80 - t20)     slew_rate()
                and TAU = (t99 - t90) / ln(10)                            time_constant()
    network     R = |dV / I| of one resistor between two held nodes       resistance()

Any missing, empty, non-finite or contradictory input raises ParamError, and so does a fit
that does not converge or leaves a residual above its stated bound: no parameter is ever
guessed.
"""

import math

import numpy as np
from scipy.optimize import least_squares


class ParamError(ValueError):
    pass


def _arrays(*columns):
    out = []
    for column in columns:
        try:
            array = np.asarray(column, dtype=float)
        except (TypeError, ValueError) as error:
            raise ParamError(f"a record is not numeric ({error})") from None
        if array.ndim != 1 or array.size == 0:
            raise ParamError("a record is empty or not one column")
        if not np.all(np.isfinite(array)):
            raise ParamError("a record holds a non-finite value")
        out.append(array)
    if len({a.size for a in out}) != 1:
        raise ParamError("the record's columns differ in length")
    return out


def softplus(z):
    """ln(1 + exp(z)) without overflow (the model's own form)."""
    z = np.asarray(z, dtype=float)
    return np.maximum(z, 0.0) + np.log1p(np.exp(-np.abs(z)))


def translinear(z, zs):
    """z^2 up to |z| = ZS (the translinear loop), 2*ZS*|z| - ZS^2 beyond (one core device off)."""
    a = np.abs(z)
    return np.where(a <= zs, z * z, 2 * zs * a - zs * zs)


def squarer(x, g, x0, i0, s, zs, zn, zp):
    """The model's squarer: S * softplus((G*translinear(zeff, ZS) + I0) / S), z = x - X0,
    zeff = ZN*tanh(z/ZN) for z < 0 and ZP*tanh(z/ZP) for z > 0 (each input follower's range)."""
    z = np.asarray(x, dtype=float) - x0
    zeff = np.where(z < 0, zn * np.tanh(z / zn), zp * np.tanh(z / zp))
    return s * softplus((g * translinear(zeff, zs) + i0) / s)


SQUARER_STARTS = [(zs, zn, zp) for zs in (0.05, 0.2) for zn in (0.03, 0.3) for zp in (0.03, 0.3)]


def fit_squarer(x, isq, span, max_rms=3e-9):
    """(G, X0, I0, S, ZS, ZN, ZP) of the squarer from its output isq (A) against x (V), over |x| <= span.

    Least squares in nA from each of SQUARER_STARTS' ranges (the best kept); a start whose search
    takes a range past what a float holds (a range that the record does not bound) is dropped, and
    the fit fails if every start is. The rms residual over the span must be at most max_rms (A).
    """
    x, isq = _arrays(x, isq)
    if not span > 0:
        raise ParamError(f"the squarer's span must be positive, not {span!r}")
    inside = np.abs(x) <= span
    if inside.sum() < 12:
        raise ParamError(f"only {int(inside.sum())} points of the squarer's record lie within |x| <= {span} V")
    xs, ys = x[inside], isq[inside]
    quad = np.polyfit(xs, ys, 2)
    if not quad[0] > 0:
        raise ParamError("the squarer's record does not curve upward: no square term")
    g0 = quad[0]
    x00 = -quad[1] / (2 * quad[0])
    scale = 1e-9

    def unpack(p):
        g, x0, i0, log_s, log_zs, log_zn, log_zp = p
        return g, x0, i0, math.exp(log_s), math.exp(log_zs), math.exp(log_zn), math.exp(log_zp)

    def residual(p):
        return (squarer(xs, *unpack(p)) - ys) / scale

    best = None
    for zs, zn, zp in SQUARER_STARTS:
        start = [g0, x00, 0.0, math.log(1e-9), math.log(zs), math.log(zn), math.log(zp)]
        try:
            result = least_squares(residual, start, x_scale=[g0, 0.01, 1e-9, 1.0, 1.0, 1.0, 1.0])
        except OverflowError:
            continue
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ParamError("the squarer fit did not converge from any start (or each start overflowed)")
    g, x0, i0, s, zs, zn, zp = unpack(best.x)
    if not g > 0:
        raise ParamError(f"the squarer's fitted gain is not positive ({g:.4g} A/V^2)")
    rms = math.sqrt(np.mean((squarer(xs, g, x0, i0, s, zs, zn, zp) - ys) ** 2))
    if rms > max_rms:
        raise ParamError(f"the squarer fit leaves {rms * 1e9:.3g} nA rms (at most {max_rms * 1e9:.3g} nA)")
    return {"g": float(g), "x0": float(x0), "i0": float(i0), "s": float(s), "zs": float(zs), "zn": float(zn),
            "zp": float(zp), "rms": rms}


def limiter(u, lo, hi, kl, kh):
    """The model's window limiter of the asked output u (V)."""
    u = np.asarray(u, dtype=float)
    return u - kh * softplus((u - hi) / kh) + kl * softplus((lo - u) / kl)


def fit_limiter(x, v, slope, max_rms=3e-3):
    """(VOS, LO, HI, KL, KH) of an amplifier with its network: v (V) against x (V), u = VOS + slope*x.

    slope is the network's gain (A1 for the p-well, -A1 for the n-well's VNW - VDDL). The record
    must reach both edges: at least three points beyond each, judged by the fitted edges.
    """
    x, v = _arrays(x, v)
    if not (math.isfinite(slope) and slope != 0):
        raise ParamError(f"the network's slope must be finite and non-zero, not {slope!r}")
    lo0, hi0 = float(v.min()), float(v.max())
    if not hi0 - lo0 > 0.1:
        raise ParamError(f"the amplifier's record spans only {1000 * (hi0 - lo0):.3g} mV: no limiter edges in it")
    middle = np.abs(v - 0.5 * (lo0 + hi0)) < 0.25 * (hi0 - lo0)
    if middle.sum() < 3:
        raise ParamError("the amplifier's record has fewer than three points between its edges")
    vos0 = float(np.median(v[middle] - slope * x[middle]))

    def residual(p):
        vos, lo, hi, log_kl, log_kh = p
        return (limiter(vos + slope * x, lo, hi, math.exp(log_kl), math.exp(log_kh)) - v) * 1e3

    result = least_squares(residual, [vos0, lo0, hi0, math.log(0.005), math.log(0.005)],
                           x_scale=[0.01, 0.01, 0.01, 1.0, 1.0])
    if not result.success:
        raise ParamError(f"the limiter fit did not converge ({result.message})")
    vos, lo, hi, log_kl, log_kh = result.x
    if not lo < hi:
        raise ParamError(f"the fitted edges are crossed (LO {lo:.4g} V, HI {hi:.4g} V)")
    u = vos + slope * x
    for name, beyond in (("reverse", u < lo - 3 * math.exp(log_kl)), ("forward", u > hi + 3 * math.exp(log_kh))):
        if beyond.sum() < 3:
            raise ParamError(f"the amplifier's record reaches fewer than three points beyond its {name} edge")
    fitted = limiter(u, lo, hi, math.exp(log_kl), math.exp(log_kh))
    rms = math.sqrt(np.mean((fitted - v) ** 2))
    if rms > max_rms:
        raise ParamError(f"the limiter fit leaves {rms * 1e3:.3g} mV rms (at most {max_rms * 1e3:.3g} mV)")
    return {"vos": float(vos), "lo": float(lo), "hi": float(hi), "kl": float(math.exp(log_kl)),
            "kh": float(math.exp(log_kh)), "rms": rms}


def output_resistance(v_unloaded, v_loaded, i_load):
    """ROUT (ohm) from the output at no load and with i_load (A) drawn out of it."""
    v0, v1, i = _arrays([v_unloaded], [v_loaded], [i_load])
    if not i[0] > 0:
        raise ParamError(f"the load current must be positive, not {i[0]!r}")
    r = (v0[0] - v1[0]) / i[0]
    if not r > 0:
        raise ParamError(f"the output rose under load ({v0[0]:.6g} V to {v1[0]:.6g} V): not a resistance")
    return float(r)


def _swing(t, v, settle_from):
    t, v = _arrays(t, v)
    if np.any(np.diff(t) <= 0):
        raise ParamError("the step's times do not increase")
    before = v[t <= settle_from]
    if before.size == 0:
        raise ParamError(f"the step's record has no point before {settle_from} s")
    start, final = float(before[-1]), float(v[-1])
    tail = v[t >= t[-1] - 0.2 * (t[-1] - settle_from)]
    if np.ptp(tail) > 0.005 * abs(final - start):
        raise ParamError("the step has not settled: its last fifth moves by more than 0.5 % of its swing")
    return t, v, start, final


def _first_crossing(t, v, level, rising):
    beyond = v >= level if rising else v <= level
    index = int(np.argmax(beyond))
    if not beyond[index]:
        raise ParamError(f"the step never reaches {level:.4g} V")
    if index == 0:
        return float(t[0])
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def slew_rate(t, v, step_at, min_swing=0.05):
    """SR (V/s): 0.6 of the swing over the time from its 20 % to its 80 % point, after step_at."""
    t, v, start, final = _swing(t, v, step_at)
    swing = final - start
    if abs(swing) < min_swing:
        raise ParamError(f"the step swings only {1000 * swing:.3g} mV")
    rising = swing > 0
    after = t >= step_at
    t20 = _first_crossing(t[after], v[after], start + 0.2 * swing, rising)
    t80 = _first_crossing(t[after], v[after], start + 0.8 * swing, rising)
    if not t80 > t20:
        raise ParamError("the step's 80 % point does not follow its 20 % point")
    return float(0.6 * abs(swing) / (t80 - t20))


def time_constant(t, v, step_at, min_swing=0.05):
    """TAU (s): the time from the last exit of the 10 % band to the last exit of the 1 % band, over ln 10."""
    t, v, start, final = _swing(t, v, step_at)
    swing = final - start
    if abs(swing) < min_swing:
        raise ParamError(f"the step swings only {1000 * swing:.3g} mV")
    error = np.abs(v - final)
    times = []
    for band in (0.1, 0.01):
        outside = np.nonzero((error > band * abs(swing)) & (t >= step_at))[0]
        if outside.size == 0:
            raise ParamError(f"the step is never outside its {band:.0%} band")
        last = outside[-1]
        if last == t.size - 1:
            raise ParamError(f"the step has not entered its {band:.0%} band by the end of the record")
        times.append(float(t[last + 1]))
    if not times[1] > times[0]:
        raise ParamError("the step enters its 1 % band before its 10 % band")
    return float((times[1] - times[0]) / math.log(10.0))


def resistance(v_a, v_b, current):
    """|V_a - V_b| / |I| (ohm) of one resistor between held nodes; a zero current is an error."""
    a, b, i = _arrays([v_a], [v_b], [current])
    if i[0] == 0 or a[0] == b[0]:
        raise ParamError("no voltage across or no current through the resistor")
    return float(abs((a[0] - b[0]) / i[0]))


def step_response(t, start, final, step_at, sr, tau, dt=0.5e-9):
    """The model's output at times t for an input step from start to final at step_at."""
    grid = np.arange(0.0, float(t[-1]) + dt, dt)
    v = np.empty_like(grid)
    v[0] = start
    for k in range(1, grid.size):
        target = final if grid[k] >= step_at else start
        v[k] = v[k - 1] + dt * sr * math.tanh((target - v[k - 1]) / (sr * tau))
    return np.interp(t, grid, v)


def fit_step(t, v, step_at, max_rms_frac=0.05):
    """(SR, TAU) that make the model's step response best match the record (least squares).

    The first guesses are slew_rate() and time_constant(); the rms residual must be at most
    max_rms_frac of the swing.
    """
    t, v, start, final = _swing(t, v, step_at)
    sr0 = slew_rate(t, v, step_at)
    tau0 = time_constant(t, v, step_at)
    swing = abs(final - start)
    keep = t <= step_at + 20 * tau0 + 3 * swing / sr0
    ts, vs = t[keep], v[keep]

    def residual(p):
        return (step_response(ts, start, final, step_at, math.exp(p[0]), math.exp(p[1])) - vs) / swing

    result = least_squares(residual, [math.log(sr0), math.log(tau0)], diff_step=1e-3)
    if not result.success:
        raise ParamError(f"the step fit did not converge ({result.message})")
    sr, tau = math.exp(result.x[0]), math.exp(result.x[1])
    rms = math.sqrt(np.mean(residual(result.x) ** 2))
    if rms > max_rms_frac:
        raise ParamError(f"the step fit leaves {100 * rms:.3g} % of the swing rms (at most {100 * max_rms_frac:.3g} %)")
    return {"sr": sr, "tau": tau, "rms_frac": rms}
