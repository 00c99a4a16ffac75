"""The ring's frequency against the die's Vt shifts and its wells: a polynomial fit on transistor runs.

The load is the specification's ring (benches/ring.spice, ring15) at 125 C and VDDL 1.4 V, run as
transistors with its wells held by bench sources (benches/spread.py's WELLS deck, 5 ps maximum step,
shown converged in runs/ring_step.md). The fit is, by least squares over the runs of FIT_RUNS,

    f(dn, dp, vpw, w) = c0 + cn1*dn + cn2*dn^2 + cv1*vpw + cv2*vpw^2 + cnv*dn*vpw
                           + cp1*dp + cp2*dp^2 + cw1*w + cw2*w^2 + cpw*dp*w

with dn, dp the ring devices' constant-current Vt shifts from tt (nMOS nfet_01v8 W 0.65 L 0.15 and
pMOS pfet_01v8_hvt W 1.0 L 0.15, the hd cells' devices; pMOS as |Vt|), vpw the p-well and
w = VNW - VDDL the n-well. The nMOS and pMOS parts are separate sums, so each well can cancel its own
device's shift: ideal_wells() solves each part for the well that returns it to its tt value and
clips it to the output range.

A device's Vt is the constant-current Vt of model/fit.py's unit, at the same current density: drain
= gate, body at source, at I = I_unit*W/W_unit (I_unit the sensor unit's current in
model/fitted.json), 125 C. The sensor's units (nfet_01v8 and pfet_01v8_hvt W 4 L 0.15) are measured
in the same deck, so that sensor_map() can map a ring device's shift to the sensor's: a straight
line by least squares over the five processes.
"""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP = 125.0
VDDL = 1.4
# The output ranges (the specification's): VPW -0.5 to +0.4 V, VNW 1.0 to 1.55 V at VDDL 1.4 V,
# as w = VNW - VDDL from -0.4 (forward) to +0.15 V (reverse).
PW_RANGE = (-0.5, 0.4)
NW_RANGE = (-0.4, 0.15)

# The runs of the fit: (process, vpw, w). Five processes at the rails give the shifts' terms (a
# straight line in dn and dp alone leaves about 1 % at tt, ss and sf: the corners move more than Vt,
# so each shift has its square too); tt with
# each well across its range gives the wells' terms; ss and ff with each well at the edge that pulls
# them toward typical give the cross terms.
FIT_RUNS = (
    ("tt", 0.0, 0.0), ("ss", 0.0, 0.0), ("ff", 0.0, 0.0), ("sf", 0.0, 0.0), ("fs", 0.0, 0.0),
    ("tt", -0.5, 0.0), ("tt", -0.25, 0.0), ("tt", 0.2, 0.0), ("tt", 0.4, 0.0),
    ("tt", 0.0, -0.4), ("tt", 0.0, -0.2), ("tt", 0.0, 0.15),
    ("ss", 0.4, 0.0), ("ss", 0.0, -0.4), ("ff", -0.5, 0.0), ("ff", 0.0, 0.15),
)
# Left out of the fit, to judge it: ss and ff with both wells near where sumwell puts them
# (runs/spread_edges.md: about +0.19 V / VDDL - 0.31 V at ss, -0.24 V / 1.56 V at ff), and sf
# with both wells moved.
HELD_OUT = (("ss", 0.2, -0.3), ("ff", -0.25, 0.15), ("sf", 0.1, -0.1))

TERMS = ("1", "dn", "dn^2", "vpw", "vpw^2", "dn*vpw", "dp", "dp^2", "w", "w^2", "dp*w")

# The devices whose Vt the DC deck measures: name -> (model, W um, node side). The sensors' are
# their cells' units (model/fitted.json's unit_w_um: tests/test_ringfit.py holds them equal).
DEVICES = {
    "ring_n": ("sky130_fd_pr__nfet_01v8", 0.65, "n"),
    "ring_p": ("sky130_fd_pr__pfet_01v8_hvt", 1.0, "p"),
    "sense_n": ("sky130_fd_pr__nfet_01v8", 4.0, "n"),
    "sense_p": ("sky130_fd_pr__pfet_01v8_hvt", 1.0, "p"),
}
L_UM = 0.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RingFitError(Exception):
    pass


# ---------------------------------------------------------------- headers

def at_temperature(header: str, temp: float = TEMP) -> str:
    """The header with its .temp line set to temp; a header without one fails."""
    if not re.search(r"(?im)^\.temp\s", header):
        raise RingFitError("the header sets no .temp")
    return re.sub(r"(?im)^\.temp\s.*$", f".temp {temp:g}", header)


def vddl_of(header: str) -> float:
    found = re.findall(rf"(?im)^\.param\s+vddl\s*=\s*({NUMBER})\s*$", header)
    if not found:
        raise RingFitError("the header sets no .param vddl")
    return float(found[-1])


# ---------------------------------------------------------------- device Vt

def vt_deck(include: str, i_per_um: dict, what: str, vddl: float = VDDL) -> str:
    """A DC deck printing each DEVICES entry's constant-current Vt (vt_NAME = volts).

    include: the model lines (an .include of a header, or a .lib line with its .option seed).
    i_per_um: {'n': A/um, 'p': A/um}, the fit unit's current density."""
    lines = [f"* ringfit: constant-current Vt of the ring's and the sensor's devices, {what}", include,
             f"Vs vs 0 {vddl:g}"]
    prints = []
    for name, (model, w, kind) in DEVICES.items():
        current = i_per_um[kind] * w
        ad, pd = 0.29 * w, 2 * w + 0.58
        junction = f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}"
        if kind == "n":
            lines += [f"I{name} 0 g_{name} {current:.6g}",
                      f"X{name} g_{name} g_{name} 0 0 {model} w={w:g} l={L_UM:g} {junction}"]
            prints.append(f"let vt_{name} = v(g_{name})")
        else:
            lines += [f"I{name} g_{name} 0 {current:.6g}",
                      f"X{name} g_{name} g_{name} vs vs {model} w={w:g} l={L_UM:g} {junction}"]
            prints.append(f"let vt_{name} = {vddl:g} - v(g_{name})")
    lines += [".control", "set num_threads=1", "set numdgt=9", "op", *prints,
              "print " + " ".join(f"vt_{name}" for name in DEVICES), ".endc", ".end", ""]
    return "\n".join(lines)


def current_density(fitted: dict) -> dict:
    """{'n', 'p'}: the sensor unit's current over its W (A/um), from model/fitted.json's values."""
    try:
        return {kind: float(fitted[kind]["unit_current_a"]) / float(fitted[kind]["unit_w_um"]) for kind in ("n", "p")}
    except (KeyError, TypeError, ValueError) as error:
        raise RingFitError(f"model/fitted.json lacks a unit current or width: {error}") from None


def parse_vts(log: str) -> dict:
    """{device: Vt} from a vt_deck's printed lines; a missing, repeated or non-finite value fails."""
    values = {}
    for name in DEVICES:
        found = re.findall(rf"(?im)^vt_{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise RingFitError(f"vt_{name} printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise RingFitError(f"vt_{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or not 0.1 < value < 1.5:
            raise RingFitError(f"vt_{name} = {value}: not a threshold voltage")
        values[name] = value
    return values


def shifts(vts: dict) -> dict:
    """{process: {device: Vt - Vt(tt)}} from {process: {device: Vt}}; tt must be there."""
    if "tt" not in vts:
        raise RingFitError("no Vt at tt to take the shifts from")
    return {process: {name: vts[process][name] - vts["tt"][name] for name in DEVICES} for process in vts}


# ---------------------------------------------------------------- the sensor map

def sensor_map(ring: list, sensor: list) -> tuple:
    """(slope, intercept, largest residual) of sensor = slope*ring + intercept, least squares."""
    x, y = _finite(ring, "ring shifts"), _finite(sensor, "sensor shifts")
    if x.size != y.size or x.size < 3:
        raise RingFitError("the sensor map needs at least three pairs of shifts")
    if np.ptp(x) <= 0:
        raise RingFitError("the ring shifts do not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(slope * x + intercept - y)))


# ---------------------------------------------------------------- the polynomial

def features(dn, dp, vpw, w) -> np.ndarray:
    """The columns of TERMS at each point (arrays of one length, or scalars among them)."""
    dn, dp, vpw, w = np.broadcast_arrays(*(np.atleast_1d(np.asarray(v, float)) for v in (dn, dp, vpw, w)))
    one = np.ones_like(dn)
    return np.column_stack([one, dn, dn ** 2, vpw, vpw ** 2, dn * vpw, dp, dp ** 2, w, w ** 2, dp * w])


def fit(points: list) -> np.ndarray:
    """The coefficients (TERMS' order) from points [(dn, dp, vpw, w, f), ...] by least squares.

    Fewer points than terms, a rank-deficient set or a non-finite value fails."""
    data = np.asarray(points, float)
    if data.ndim != 2 or data.shape[1] != 5:
        raise RingFitError("each point is (dn, dp, vpw, w, f)")
    if not np.all(np.isfinite(data)):
        raise RingFitError("a point holds a value that is not a number")
    if data.shape[0] <= len(TERMS):
        raise RingFitError(f"{data.shape[0]} points for {len(TERMS)} terms: no residual to judge the fit by")
    a = features(*data[:, :4].T)
    coefficients, _, rank, _ = np.linalg.lstsq(a, data[:, 4], rcond=None)
    if rank < len(TERMS):
        raise RingFitError(f"the runs fix only {rank} of the {len(TERMS)} terms")
    return coefficients


def predict(coefficients, dn, dp, vpw, w) -> np.ndarray:
    c = np.asarray(coefficients, float)
    if c.shape != (len(TERMS),):
        raise RingFitError(f"{c.size} coefficients, {len(TERMS)} expected")
    return features(dn, dp, vpw, w) @ c


def residuals_pct(coefficients, points) -> np.ndarray:
    """(fit - run)/run in percent at each point (dn, dp, vpw, w, f)."""
    data = np.asarray(points, float)
    return 100 * (predict(coefficients, *data[:, :4].T) / data[:, 4] - 1)


def _cancel(linear, quadratic, shift_part, cross, shift, edges):
    """The well v in edges that makes shift_part + linear*v + quadratic*v^2 + cross*shift*v zero
    (shift_part: the shift's own terms at this shift): the root nearest zero, clipped to edges;
    with no real root, the parabola's vertex, clipped."""
    a, b, c = quadratic, linear + cross * shift, shift_part
    if abs(a) < 1e-12 * max(abs(b), 1e-30):
        if b == 0:
            raise RingFitError("the well has no effect in the fit")
        v = -c / b
    else:
        disc = b * b - 4 * a * c
        if disc < 0:
            v = -b / (2 * a)
        else:
            roots = ((-b + math.sqrt(disc)) / (2 * a), (-b - math.sqrt(disc)) / (2 * a))
            v = min(roots, key=abs)
    return min(max(v, edges[0]), edges[1])


def ideal_wells(coefficients, dn: float, dp: float) -> tuple:
    """(vpw, w): each well cancelling its own device's shift through the fit, clipped to its range."""
    c = dict(zip(TERMS, np.asarray(coefficients, float)))
    vpw = _cancel(c["vpw"], c["vpw^2"], c["dn"] * dn + c["dn^2"] * dn * dn, c["dn*vpw"], dn, PW_RANGE)
    w = _cancel(c["w"], c["w^2"], c["dp"] * dp + c["dp^2"] * dp * dp, c["dp*w"], dp, NW_RANGE)
    return vpw, w


def _finite(values, what):
    array = np.asarray(values, float).ravel()
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise RingFitError(f"{what}: empty, or a value that is not a number")
    return array


# ---------------------------------------------------------------- the runs

def measure(folder: Path, header: str, kit: Path, fitted: dict, spread, workers: int = 2) -> dict:
    """Every simulation of the fit, at most `workers` ngspice processes at a time.

    header: the corner's header (any process; its .temp is set to 125 C here); spread: the module
    benches/spread.py (with_process, WELLS, simulate, figures). Returns {'vts': {process: {device: V}},
    'shifts': ..., 'runs': [(process, vpw, w, f_mhz)], 'held': [...]}; any failed run raises."""
    folder = Path(folder)
    header = at_temperature(header)
    vddl = vddl_of(header)
    density = current_density(fitted)
    headers = {}
    for process in PROCESSES:
        path = folder / f"ringfit_header_{process}.spice"
        path.write_text(spread.with_process(header, process))
        headers[process] = path

    def vt_job(process):
        deck = folder / f"ringfit_vt_{process}.sp"
        deck.write_text(vt_deck(f'.include "{headers[process]}"', density, f"process {process}, 125 C", vddl))
        return parse_vts(spread.simulate(deck, folder))

    def ring_job(run):
        process, vpw, w = run
        name = f"ringfit_{process}_pw{vpw:+.3f}_nw{w:+.3f}".replace("+", "p").replace("-", "m").replace(".", "")
        deck = folder / f"{name}.sp"
        deck.write_text(spread.WELLS.format(what=f"VPW {vpw:+g} V, VNW VDDL{w:+g} V", process=process,
                                            header=headers[process], kit=kit, root=spread.ROOT,
                                            tmax=spread.STEP, vpw=vpw, vnw=w))
        return spread.figures(spread.simulate(deck, folder), ["ring_mhz"])["ring_mhz"]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        vts = dict(zip(PROCESSES, pool.map(vt_job, PROCESSES)))
        runs = list(FIT_RUNS) + list(HELD_OUT)
        frequencies = list(pool.map(ring_job, runs))
    for run, f in zip(runs, frequencies):
        if not (math.isfinite(f) and f > 0):
            raise RingFitError(f"the ring at {run} gave {f} MHz")
    done = [(*run, f) for run, f in zip(runs, frequencies)]
    return {"vts": vts, "shifts": shifts(vts), "runs": done[:len(FIT_RUNS)], "held": done[len(FIT_RUNS):]}


def points_of(runs: list, device_shifts: dict) -> list:
    """[(dn, dp, vpw, w, f)] of runs [(process, vpw, w, f)] with the ring devices' shifts."""
    return [(device_shifts[p]["ring_n"], device_shifts[p]["ring_p"], vpw, w, f) for p, vpw, w, f in runs]
