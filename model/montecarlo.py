"""The Monte Carlo of the ring's frequency over dies: the draw, the wells and the statistics.

Each die is a pair of Vt shifts (dn, dp) of the ring's own devices (model/ringfit.py), drawn from
a normal distribution with a fixed seed (numpy's Generator). Its sensor sees
x = slope_n*dn + intercept_n (and y likewise, the sensor map of model/ringfit.py); its wells are
the model's VPW(x) and VNW(y), read off the model's DC sweep; its ring frequency is the ring fit
at the rails (VPW = 0, VNW = VDDL) and on those wells. Then

    sigma_reduction = sigma(f at the rails) / sigma(f with sumwell)

with its 90 % interval by a bootstrap over the dies (fixed seed), and the same with ideal wells
(each well cancelling its own device's shift through the ring fit, clipped to the output range):
the output ranges' own bound on sigma_reduction.

Where the dies' sigma comes from: the kit's process Monte Carlo (the `mc` section of
sky130.lib.spice, MC_PR_SWITCH = 1) is measured on the ring's devices with a few fixed seeds. It
serves when its sigma of each device's Vt lies within SERVES of the corners' (the ss and ff shifts
taken as 3 sigma); otherwise the corners' sigma is drawn, and choose_draw() says why.
"""

from __future__ import annotations

import csv
import math
from pathlib import Path

import numpy as np

SERVES = (0.75, 1.33)       # the mc section's sigma over the corners' sigma that lets it stand in
DRAW_SEED = 20260101        # the dies' draw
BOOT_SEED = 20260102        # the bootstrap's resampling
RESAMPLES = 2000
LEVEL = 0.90
EDGE_TOL = 0.005            # a well within 5 mV of its sweep's extreme is at the range edge, V
COLUMNS = ("die", "dn_mv", "dp_mv", "x_mv", "y_mv", "vpw_v", "vnw_v", "f_rails_mhz", "f_sumwell_mhz",
           "vpw_ideal_v", "w_ideal_v", "f_ideal_mhz")


class McError(Exception):
    pass


def _finite(values, what, least=1):
    array = np.asarray(values, float).ravel()
    if array.size < least:
        raise McError(f"{what}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise McError(f"{what}: a value is not a number")
    return array


def sample_sigma(values, what="values") -> float:
    """The sample standard deviation (n - 1) of at least three finite values."""
    return float(np.std(_finite(values, what, 3), ddof=1))


def corner_sigma(shift_ss: float, shift_ff: float) -> float:
    """The sigma that puts ss and ff at +-3 sigma: (shift_ss - shift_ff) / 6; ss must be the slower."""
    if not (math.isfinite(shift_ss) and math.isfinite(shift_ff)):
        raise McError("a corner shift is not a number")
    if shift_ss <= shift_ff:
        raise McError(f"the ss shift ({shift_ss:.4g}) is not above the ff shift ({shift_ff:.4g})")
    return (shift_ss - shift_ff) / 6


def choose_draw(mc_sigma: dict, corners: dict) -> tuple:
    """('mc' or 'corners', {'n': sigma, 'p': sigma}, reason) from the measured sigmas of both devices."""
    ratios = {kind: mc_sigma[kind] / corners[kind] for kind in ("n", "p")}
    if all(SERVES[0] <= ratio <= SERVES[1] for ratio in ratios.values()):
        return "mc", dict(mc_sigma), (f"the mc section's sigma is {ratios['n']:.2f} (nMOS) and {ratios['p']:.2f} (pMOS) "
                                      f"of the corners' (ss and ff as 3 sigma), within {SERVES[0]} to {SERVES[1]}")
    return "corners", dict(corners), (
        f"the mc section's sigma is {ratios['n']:.2f} (nMOS) and {ratios['p']:.2f} (pMOS) of the corners' "
        f"(ss and ff as 3 sigma), outside {SERVES[0]} to {SERVES[1]}: it does not span the corners' Vt spread, "
        "so the corners' shifts are taken as 3 sigma")


def draw(count: int, sigma_n: float, sigma_p: float, seed: int = DRAW_SEED) -> tuple:
    """(dn, dp): count dies, independent normal shifts of zero mean (numpy Generator, fixed seed)."""
    if count < 2:
        raise McError(f"{count} dies: at least two are needed for a sigma")
    if not (sigma_n > 0 and sigma_p > 0):
        raise McError(f"the sigmas must be positive (nMOS {sigma_n}, pMOS {sigma_p})")
    rng = np.random.Generator(np.random.PCG64(seed))
    return rng.normal(0.0, sigma_n, count), rng.normal(0.0, sigma_p, count)


def wells_from_sweep(grid, values, shifts) -> np.ndarray:
    """The well at each shift, by linear interpolation in the model's DC sweep (grid, values).

    A shift beyond the sweep, a grid that is not strictly rising once sorted, or a value that is
    not a number fails."""
    grid, values = _finite(grid, "the sweep's shifts", 2), _finite(values, "the sweep's wells", 2)
    if grid.size != values.size:
        raise McError("the sweep's shifts and wells differ in length")
    order = np.argsort(grid)
    grid, values = grid[order], values[order]
    if np.any(np.diff(grid) <= 0):
        raise McError("the sweep's shifts repeat")
    shifts = _finite(shifts, "the dies' shifts")
    outside = (shifts < grid[0]) | (shifts > grid[-1])
    if outside.any():
        raise McError(f"{int(outside.sum())} dies lie beyond the model's sweep ({grid[0]:.3f} to {grid[-1]:.3f} V)")
    return np.interp(shifts, grid, values)


def sigma_reduction(f_rails, f_wells) -> float:
    """sigma(f at the rails) / sigma(f on the wells), over the same dies."""
    rails, wells = _finite(f_rails, "f at the rails", 2), _finite(f_wells, "f on the wells", 2)
    if rails.size != wells.size:
        raise McError("the two frequency sets hold different dies")
    below = np.std(wells, ddof=1)
    if below <= 0:
        raise McError("the frequency on the wells does not vary: sigma_reduction is unbounded")
    return float(np.std(rails, ddof=1) / below)


def bootstrap_interval(f_rails, f_wells, seed: int = BOOT_SEED, resamples: int = RESAMPLES,
                       level: float = LEVEL) -> tuple:
    """(low, high): the central `level` interval of sigma_reduction over dies resampled with replacement."""
    rails, wells = _finite(f_rails, "f at the rails", 2), _finite(f_wells, "f on the wells", 2)
    if rails.size != wells.size:
        raise McError("the two frequency sets hold different dies")
    if not 0 < level < 1 or resamples < 100:
        raise McError("the bootstrap needs a level between 0 and 1 and at least 100 resamples")
    rng = np.random.Generator(np.random.PCG64(seed))
    picks = rng.integers(0, rails.size, size=(resamples, rails.size))
    below = np.std(wells[picks], axis=1, ddof=1)
    if np.any(below <= 0):
        raise McError("a resample's frequency on the wells does not vary")
    ratios = np.std(rails[picks], axis=1, ddof=1) / below
    tail = (1 - level) / 2 * 100
    low, high = np.percentile(ratios, [tail, 100 - tail])
    return float(low), float(high)


def edge_hits(values, low: float, high: float, tol: float = EDGE_TOL) -> tuple:
    """(dies at the low edge, dies at the high edge): values within tol of low or of high."""
    values = _finite(values, "the wells")
    if not low < high:
        raise McError(f"the edges are not in order ({low}, {high})")
    return int(np.sum(values <= low + tol)), int(np.sum(values >= high - tol))


def write_dies(path: Path, rows: list) -> None:
    """The dies' table (COLUMNS), one row a die."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        for row in rows:
            if len(row) != len(COLUMNS):
                raise McError(f"a die's row has {len(row)} values, {len(COLUMNS)} expected")
            out.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def read_dies(path: Path) -> dict:
    """{column: array} of a dies' table; a missing column, a short or unparsed row, or NaN fails."""
    path = Path(path)
    if not path.is_file():
        raise McError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise McError(f"{path}: the header is not {', '.join(COLUMNS)}")
    if len(rows) < 3:
        raise McError(f"{path}: fewer than two dies")
    data = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise McError(f"{path}: line {number} has {len(row)} values, {len(COLUMNS)} expected")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise McError(f"{path}: line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise McError(f"{path}: line {number} holds a value that is not a number")
        data.append(values)
    array = np.array(data)
    return {name: array[:, k] for k, name in enumerate(COLUMNS)}
