#!/usr/bin/env python3
"""The Monte Carlo of the ring's frequency on sumwell's model and the ring-frequency fit.

The command bench of the row mc_stretch (signoff/sumwell.toml's bench mc, 40 dies) and of the
record `make mc` (benches/records.toml's bench mc200, 200 dies, runs/mc.md). From the corner's
header ($SIGNOFF_HEADER, its temperature set to 125 C) it

1. runs the ring fit (model/ringfit.py): the constant-current Vt of the ring's devices and of the
   sensor's units at tt, ss, ff, sf and fs (DC), and the ring (benches/ring.spice, wells held by
   bench sources, benches/spread.py's WELLS deck at its 5 ps maximum step) at the runs of
   ringfit.FIT_RUNS and ringfit.HELD_OUT; fits the polynomial and prints each run with the fit's
   residual, and the residual on the runs left out;
2. measures the kit's process Monte Carlo (the mc section of sky130.lib.spice, MC_PR_SWITCH = 1):
   the ring devices' Vt at --seeds fixed seeds (.option seed = 1, 2, ...), their sigma against the
   corners' (ss and ff as 3 sigma), and chooses the draw (model/montecarlo.py, choose_draw);
3. takes sumwell's model from block runs at tt, 125 C (benches/model.py: extract, compile_model,
   sweep_model: the compiled Verilog-A model's DC VPW against x and VNW against y);
4. draws --dies dies (fixed seed), maps each ring shift to the sensor's (ringfit.sensor_map over
   the five processes), reads each die's wells off the model's sweep, and evaluates the ring fit at
   the rails, on those wells and on the ideal wells.

It prints sigma_reduction (the row's figure), its 90 % bootstrap interval, dies, the ideal wells'
bound, the range hits and every figure above as 'name = number', and writes dies.csv in
$SIGNOFF_DIR (doc/plot_mc.py draws the histogram from it). ngspice runs one thread each, at most
two at a time. Any failed simulation, fit or unparsed figure exits non-zero.
"""

import argparse
import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as sumwell_model  # noqa: E402  benches/model.py
import spread  # noqa: E402


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ringfit = _load("sumwell_ringfit", ROOT / "model" / "ringfit.py")
mc = _load("sumwell_montecarlo", ROOT / "model" / "montecarlo.py")

KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
ERRORS = (ringfit.RingFitError, mc.McError, spread.SpreadError, sumwell_model.ModelError,
          sumwell_model.fits.ParamError, OSError, KeyError, ValueError)


def mc_section_vts(folder, lib, seeds, density, vddl):
    """{device: [Vt at each seed]} of the kit's mc section at 125 C."""
    def job(seed):
        include = f'.lib "{lib}" mc\n.option seed={seed}\n.temp {ringfit.TEMP:g}'
        deck = folder / f"mcsection_seed{seed}.sp"
        deck.write_text(ringfit.vt_deck(include, density, f"the kit's mc section, seed {seed}, 125 C", vddl))
        return ringfit.parse_vts(spread.simulate(deck, folder))

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(job, seeds))
    return {name: [vts[name] for vts in found] for name in ringfit.DEVICES}


def run_label(process, vpw, w):
    return f"{process} VPW {vpw:+.3f} V, VNW VDDL{w:+.3f} V"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dies", type=int, default=40, help="dies drawn (default 40)")
    parser.add_argument("--seeds", type=int, default=6, help="fixed seeds of the kit's mc section (default 6)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header_file = Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk = Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        print(f"mc: error: {error.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    try:
        return run(args, folder, header_file.read_text(), netlist, pdk)
    except ERRORS as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1


def run(args, folder, header, netlist, pdk):
    if args.dies < 2 or args.seeds < 3:
        raise mc.McError("at least 2 dies and 3 seeds of the mc section are needed")
    kit_cells, lib = pdk / spread.KIT_CELLS, pdk / KIT_LIB
    for path in (kit_cells, lib):
        if not path.is_file():
            raise mc.McError(f"no kit file at {path}")
    fitted = json.loads((ROOT / "model" / "fitted.json").read_text())
    hot = ringfit.at_temperature(header)
    vddl = ringfit.vddl_of(hot)

    # 1. the ring fit
    measured = ringfit.measure(folder, hot, kit_cells, fitted, spread)
    dshift = measured["shifts"]
    for process in ringfit.PROCESSES:
        s = dshift[process]
        print(f"note: shifts at {process} (125 C, mV): ring nMOS {1e3 * s['ring_n']:+.2f}, ring pMOS {1e3 * s['ring_p']:+.2f}, "
              f"sensor nMOS {1e3 * s['sense_n']:+.2f}, sensor pMOS {1e3 * s['sense_p']:+.2f}")
    points = ringfit.points_of(measured["runs"], dshift)
    held = ringfit.points_of(measured["held"], dshift)
    coefficients = ringfit.fit(points)
    fit_res = ringfit.residuals_pct(coefficients, points)
    held_res = ringfit.residuals_pct(coefficients, held)
    for (process, vpw, w, f), res in zip(measured["runs"], fit_res):
        print(f"note: fit run {run_label(process, vpw, w)}: {f:.3f} MHz, fit {f * (1 + res / 100):.3f} MHz ({res:+.3f} %)")
    for (process, vpw, w, f), res in zip(measured["held"], held_res):
        print(f"note: left-out run {run_label(process, vpw, w)}: {f:.3f} MHz, fit {f * (1 + res / 100):.3f} MHz ({res:+.3f} %)")
    print("note: fit coefficients (MHz, V): " + ", ".join(f"{t} {c:.5g}" for t, c in zip(ringfit.TERMS, coefficients)))
    print(f"fit_runs = {len(points)}")
    print(f"fit_terms = {len(ringfit.TERMS)}")
    print(f"fit_rms_pct = {math.sqrt(float(np.mean(fit_res ** 2))):.4f}")
    print(f"fit_max_pct = {float(np.max(np.abs(fit_res))):.4f}")
    print(f"heldout_runs = {len(held)}")
    print(f"heldout_max_pct = {float(np.max(np.abs(held_res))):.4f}")

    # the sensor map: a ring device's shift to the sensor unit's, a line over the five processes
    maps = {}
    for kind in ("n", "p"):
        ring = [dshift[p][f"ring_{kind}"] for p in ringfit.PROCESSES]
        sense = [dshift[p][f"sense_{kind}"] for p in ringfit.PROCESSES]
        maps[kind] = ringfit.sensor_map(ring, sense)
        print(f"sensor_slope_{kind} = {maps[kind][0]:.4f}")
        print(f"sensor_intercept_{kind}_mv = {1e3 * maps[kind][1]:.3f}")
        print(f"sensor_resid_{kind}_mv = {1e3 * maps[kind][2]:.3f}")

    # 2. the kit's mc section against the corners
    density = ringfit.current_density(fitted)
    seeds = list(range(1, args.seeds + 1))
    section = mc_section_vts(folder, lib, seeds, density, vddl)
    mc_sigma = {kind: mc.sample_sigma(section[f"ring_{kind}"], f"mc section, ring {kind}MOS") for kind in ("n", "p")}
    corners = {kind: mc.corner_sigma(dshift["ss"][f"ring_{kind}"], dshift["ff"][f"ring_{kind}"]) for kind in ("n", "p")}
    for kind in ("n", "p"):
        values = ", ".join(f"{1e3 * v:.2f}" for v in section[f"ring_{kind}"])
        print(f"note: mc section, ring {kind}MOS Vt at seeds {seeds[0]} to {seeds[-1]} (mV): {values}")
        print(f"mc_section_sigma_{kind}_mv = {1e3 * mc_sigma[kind]:.3f}")
        print(f"corner_sigma_{kind}_mv = {1e3 * corners[kind]:.3f}")
    source, sigma, reason = mc.choose_draw(mc_sigma, corners)
    print(f"note: draw from {source}: {reason}")
    print(f"draw_from_mc_section = {1 if source == 'mc' else 0}")

    # 3. sumwell's model at tt, 125 C
    model_dir = folder / "model"
    model_dir.mkdir(exist_ok=True)
    params = sumwell_model.extract(model_dir, hot, netlist)
    osdi = sumwell_model.compile_model(model_dir)
    x_grid, vpw_grid, y_grid, vnw_grid = sumwell_model.sweep_model(model_dir, params, osdi)
    x_zero = params["values"]["pw_vs"] - float(fitted["n"]["vtn0_v"])
    y_zero = params["values"]["nw_vs"] - float(fitted["p"]["vtp0_abs_v"])
    print(f"note: the model from block runs at tt, 125 C (benches/model.py, in the run folder's model/); the tt die's x = "
          f"{1e3 * x_zero:+.2f} mV, y = {1e3 * y_zero:+.2f} mV against VTN0 and |VTP0| of model/fitted.json")

    # 4. the dies
    dn, dp = mc.draw(args.dies, sigma["n"], sigma["p"])
    x = x_zero + maps["n"][0] * dn + maps["n"][1]
    y = y_zero + maps["p"][0] * dp + maps["p"][1]
    vpw = mc.wells_from_sweep(x_grid, vpw_grid, x)
    vnw = mc.wells_from_sweep(y_grid, vnw_grid, y)
    f_rails = ringfit.predict(coefficients, dn, dp, 0.0, 0.0)
    f_sumwell = ringfit.predict(coefficients, dn, dp, vpw, vnw - vddl)
    ideal = np.array([ringfit.ideal_wells(coefficients, a, b) for a, b in zip(dn, dp)])
    f_ideal = ringfit.predict(coefficients, dn, dp, ideal[:, 0], ideal[:, 1])
    reduction = mc.sigma_reduction(f_rails, f_sumwell)
    low, high = mc.bootstrap_interval(f_rails, f_sumwell)
    bound = mc.sigma_reduction(f_rails, f_ideal)
    bound_low, bound_high = mc.bootstrap_interval(f_rails, f_ideal)
    print(f"note: {args.dies} dies, seed {mc.DRAW_SEED}, sigma {1e3 * sigma['n']:.2f} mV (nMOS) and "
          f"{1e3 * sigma['p']:.2f} mV (pMOS), independent; bootstrap {mc.RESAMPLES} resamples, seed {mc.BOOT_SEED}")
    print(f"dies = {args.dies}")
    print(f"f_tt_mhz = {float(ringfit.predict(coefficients, 0, 0, 0, 0)[0]):.3f}")
    print(f"sigma_rails_mhz = {float(np.std(f_rails, ddof=1)):.4f}")
    print(f"sigma_sumwell_mhz = {float(np.std(f_sumwell, ddof=1)):.4f}")
    print(f"sigma_ideal_mhz = {float(np.std(f_ideal, ddof=1)):.4f}")
    print(f"mean_rails_mhz = {float(np.mean(f_rails)):.3f}")
    print(f"mean_sumwell_mhz = {float(np.mean(f_sumwell)):.3f}")
    print(f"sigma_reduction = {reduction:.4f}")
    print(f"sigma_reduction_p5 = {low:.4f}")
    print(f"sigma_reduction_p95 = {high:.4f}")
    print(f"bound = {bound:.4f}")
    print(f"bound_p5 = {bound_low:.4f}")
    print(f"bound_p95 = {bound_high:.4f}")
    pw_rev, pw_fwd = mc.edge_hits(vpw, float(np.min(vpw_grid)), float(np.max(vpw_grid)))
    nw_fwd, nw_rev = mc.edge_hits(vnw, float(np.min(vnw_grid)), float(np.max(vnw_grid)))
    print(f"note: range hits: a well within {1e3 * mc.EDGE_TOL:g} mV of the model sweep's own extreme "
          f"(VPW {np.min(vpw_grid):.4f} to {np.max(vpw_grid):.4f} V, VNW {np.min(vnw_grid):.4f} to {np.max(vnw_grid):.4f} V); "
          "ideal wells at their clip")
    print(f"pw_forward_hits = {pw_fwd}")
    print(f"pw_reverse_hits = {pw_rev}")
    print(f"nw_forward_hits = {nw_fwd}")
    print(f"nw_reverse_hits = {nw_rev}")
    ipw_rev, ipw_fwd = mc.edge_hits(ideal[:, 0], *ringfit.PW_RANGE, tol=1e-9)
    inw_fwd, inw_rev = mc.edge_hits(ideal[:, 1], *ringfit.NW_RANGE, tol=1e-9)
    print(f"ideal_pw_forward_hits = {ipw_fwd}")
    print(f"ideal_pw_reverse_hits = {ipw_rev}")
    print(f"ideal_nw_forward_hits = {inw_fwd}")
    print(f"ideal_nw_reverse_hits = {inw_rev}")

    # the same dies with the sensor map taken from ss, tt and ff alone (a sensitivity, no row)
    alt = {}
    for kind in ("n", "p"):
        ring = [dshift[p][f"ring_{kind}"] for p in ("ss", "tt", "ff")]
        sense = [dshift[p][f"sense_{kind}"] for p in ("ss", "tt", "ff")]
        alt[kind] = ringfit.sensor_map(ring, sense)
    vpw_alt = mc.wells_from_sweep(x_grid, vpw_grid, x_zero + alt["n"][0] * dn + alt["n"][1])
    vnw_alt = mc.wells_from_sweep(y_grid, vnw_grid, y_zero + alt["p"][0] * dp + alt["p"][1])
    f_alt = ringfit.predict(coefficients, dn, dp, vpw_alt, vnw_alt - vddl)
    print(f"note: with the sensor map from ss, tt and ff alone (slopes {alt['n'][0]:.3f} nMOS, {alt['p'][0]:.3f} pMOS), "
          f"sigma_reduction would be {mc.sigma_reduction(f_rails, f_alt):.4f}")

    rows = [(k + 1, 1e3 * dn[k], 1e3 * dp[k], 1e3 * x[k], 1e3 * y[k], vpw[k], vnw[k], f_rails[k], f_sumwell[k],
             ideal[k, 0], ideal[k, 1], f_ideal[k]) for k in range(args.dies)]
    mc.write_dies(folder / "dies.csv", rows)
    print("note: the dies' table: dies.csv in the run folder")
    return 0


if __name__ == "__main__":
    sys.exit(main())
