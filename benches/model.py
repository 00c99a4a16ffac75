#!/usr/bin/env python3
"""The model bench: the Verilog-A model with parameters from block runs, against the transistors.

The command bench of the row model_pwell. At the corner that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST: the drawn p-well core as its extraction), it

1. runs each block on its own, every one fed by its own sw_bias leg from a 10 uA IBIAS:
   the sensors (VSN, VDDL - VSP, and the IBIAS pin's voltage), the networks with their nodes held
   (R1, RF, RX, so A1 = RF/R1), each squarer with its output held at the summing node's level
   (IOUT against x on a 5 mV grid), each amplifier with its network and no squarer (its output
   against x across both limiter edges, a 10 uA load step, and an input step for slew and
   settling), all with the well's 1 kOhm and 50 pF;
2. fits the model's parameters from those records (model/params.py) and writes params.json;
3. compiles model/sumwell.va with OpenVAF;
4. sweeps the reference VTN0 (through its 1 kOhm) on the model and on the p-well channel as
   transistors (sw_bias, sw_lvl_neg released, sw_channel_pw: sensor, squarer, network,
   amplifier), with x = VSN - VTN0 from -0.20 to +0.25 V on a 5 mV grid, across the whole output
   range and beyond both edges; likewise VTP0 on the n-well channel, y from -0.20 to +0.25 V;

and prints pwell_err_mv (the row's figure: the largest |VPW(model) - VPW(transistors)|),
nwell_err_mv (the same for VNW, no row), where each largest difference lies, and the
parameters. Where the sweep leaves what the model was fitted on (the squarer's span, or a well
beyond the kit's stated model validity for forward body bias: +0.3 V on the p-well, 0.1 V on
the n-well, design review R12), it says so in a note line. Works in $SIGNOFF_DIR; any failed
simulation, fit or unparsed record exits non-zero.

extract(), compile_model() and sweep_model() serve the Monte Carlo (benches/mc.py) too.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import importlib.util

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# model/params.py by its path: this file's own name, model, would shadow the package model/
_spec = importlib.util.spec_from_file_location("sumwell_model_params", ROOT / "model" / "params.py")
fits = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fits)

VA = ROOT / "model" / "sumwell.va"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
X_SWEEP = (-0.20, 0.25, 0.005)      # the dVt sweep: x and y, V
BLOCK_SPAN = 0.25                   # the block runs' x span, each side, V
SQUARER_SPAN = 0.15                 # the squarer fit's |x| (the range edges, about 0.09 V, and beyond)
LOAD_STEP = 10e-6                   # the output-resistance load, A
STEP_AT = 100e-9                    # the input step's time, s
FORWARD_VALID = {"pw": 0.3, "nw": 0.1}   # the kit's stated forward-bias validity (R12), V


# Each well's parameters as the bench prints them: (key, unit suffix, scale)
PRINTED = (("vs", "_v", 1), ("a1", "", 1), ("rf", "_kohm", 1e-3), ("g", "_ua_per_v2", 1e6), ("x0", "_mv", 1e3),
           ("i0", "_na", 1e9), ("s", "_na", 1e9), ("zs", "_mv", 1e3), ("zn", "_mv", 1e3), ("zp", "_mv", 1e3),
           ("vos", "_mv", 1e3), ("lo", "_v", 1), ("hi", "_v", 1), ("kl", "_mv", 1e3), ("kh", "_mv", 1e3),
           ("rout", "_ohm", 1), ("sr", "_v_per_us", 1e-6), ("tau", "_ns", 1e9))


class ModelError(Exception):
    pass


HEAD = """* model bench: {what}
.include "{header}"
.include "{netlist}"
.include "{root}/model/fitted.spice"
Vdda VDDA 0 {{vdd}}
Vneg VNEG 0 {{vneg}}
Vddl VDDL 0 {{vddl}}
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""

SENSE = """Xsn VSN B_SN VDDA 0 sw_sense_n
Xsp VSP B_SP VDDL 0 sw_sense_p
""" + CONTROL.format(body="""op
let vsn = v(VSN)
let vsg = v(VDDL) - v(VSP)
let vibias = v(IBIAS)
print vsn vsg vibias""")

# Each network with every node held: the reference side's R1 (VTN0 or VTP0 to SM), the
# feedback RF (SM to OUT) and RX (RXA to RXB), at the voltages they sit at in the channel.
NETWORKS = """Xnp PVS PVT PSP PSM POUT 0 PRXA PRXB sw_net_pw
Vp1 PVS 0 {vsn}
Vp2 PVT 0 {vsn}
Vp3 PSP 0 {psum}
Vp4 PSM 0 {psum}
Vp5 POUT 0 0
Vp6 PRXA 0 0
Vp7 PRXB 0 0.1
Xnn NVS NVT NSP NSM NOUT VDDL NRXA NRXB sw_net_nw
Vn1 NVS 0 {vsp}
Vn2 NVT 0 {vsp}
Vn3 NSP 0 {nsum}
Vn4 NSM 0 {nsum}
Vn5 NOUT 0 {vddl}
Vn6 NRXA 0 {vddl}
Vn7 NRXB 0 {nrxb}
""" + CONTROL.format(body="""op
let pr1 = abs(({vsn} - {psum}) / i(Vp2))
let prf = abs(({psum} - 0) / i(Vp5))
let prx = abs(0.1 / i(Vp7))
let nr1 = abs(({vsp} - {nsum}) / i(Vn2))
let nrf = abs(({nsum} - {vddl}) / i(Vn5))
let nrx = abs(0.1 / i(Vn7))
print pr1 prf prx nr1 nrf nrx""")

# The squarer alone, INP and INM as in the channel (the p-well's INP is the sensor node, INM the
# reference through 1 kOhm; the n-well's INP is the reference, INM the sensor node), RX from a
# network of its own, IOUT held at the summing node's level; x is counted from the source.
SQUARE_P = """Vinp INP 0 {vsn}
Vref SREF 0 {vsn}
Rref SREF INM 1k
Xsq INP INM IOUT RXA RXB B_QN VDDL VDDA 0 sw_square_n
Vmeas IOUT SM 0
Vsm SM 0 {psum}
Xnet NX NX NX NX NX 0 RXA RXB sw_net_pw
Vnx NX 0 0
""" + CONTROL.format(body="""dc Vref {ref_hi} {ref_lo} -0.005
let x = {vsn} - v(SREF)
let isq = i(Vmeas)
wrdata square.csv x isq""")

SQUARE_N = """Vinm INM 0 {vsp}
Vref SREF 0 {vsp}
Rref SREF INP 1k
Xsq INP INM IOUT RXA RXB B_QP VDDL VDDA 0 sw_square_p
Vmeas IOUT SM 0
Vsm SM 0 {nsum}
Xnet NX NX NX NX NX VDDL RXA RXB sw_net_nw
Vnx NX 0 {vddl}
""" + CONTROL.format(body="""dc Vref {ref_lo} {ref_hi} 0.005
let x = v(SREF) - {vsp}
let isq = -i(Vmeas)
wrdata square.csv x isq""")

# The amplifier with its network, RX held at the network's rail (no squarer), the well's 1 kOhm
# and 50 pF, and a load current source on the well for ROUT. Each well's part is its circuit and
# its sweep (the output against x); the load step and the input step are the same for both.
AMP_STEPS = """
dc Iload 0 {iload} {iload}
let vload = v(OUT)
print vload
tran 1n 2.5u
let vstep = v(OUT)
wrdata step.csv vstep"""

AMP_WELL = """Rw OUT WELL 1k
Cw WELL 0 50p
Iload WELL 0 0
"""

AMP_P = """Vreln REL_N VNEG 0
Vsn VSN 0 {vsn}
Vref SREF 0 DC {vsn} PWL(0 {step_from} {step_at} {step_from} {step_end} {step_to})
Rref SREF VTN0 1k
Xnet VSN VTN0 SP SM OUT 0 RXA RXA sw_net_pw
Vrx RXA 0 0
Xamp SP SM OUT OUT B_APW REL_N VDDL VDDA 0 VNEG sw_amp_pw
""" + AMP_WELL + CONTROL.format(body="""dc Vref {ref_hi} {ref_lo} -0.005
let x = {vsn} - v(SREF)
let vout = v(OUT)
wrdata amp.csv x vout""" + AMP_STEPS)

AMP_N = """Rrel VDDA REL 1k
Vsp VSP 0 {vsp}
Vref SREF 0 DC {vsp} PWL(0 {step_from} {step_at} {step_from} {step_end} {step_to})
Rref SREF VTP0 1k
Xnet VSP VTP0 SP SM OUT VDDL RXA RXA sw_net_nw
Vrx RXA 0 {vddl}
Xamp SP SM OUT OUT B_ANW REL VDDL VDDA 0 sw_amp_nw
""" + AMP_WELL + CONTROL.format(body="""dc Vref {ref_lo} {ref_hi} 0.005
let x = v(SREF) - {vsp}
let vout = v(OUT) - {vddl}
wrdata amp.csv x vout""" + AMP_STEPS)

# The references through their 1 kOhm, the wells' loads and the dVt sweep: the same for the
# channels as transistors and for the model, whose records are PREFIX_pw.csv and PREFIX_nw.csv.
REFERENCES = """Vtn VTNS 0 {vsn}
Rtn VTNS VTN0 1k
Vtp VTPS 0 {vsp}
Rtp VTPS VTP0 1k
Rpw VPW PWL 1k
Cpw PWL 0 50p
Rnw VNW NWL 1k
Cnw NWL 0 50p
"""

SWEEP = CONTROL.format(body="""dc Vtn {tn_hi} {tn_lo} -0.005
let x = {vsn} - v(VTNS)
let vpw = v(VPW)
wrdata {prefix}_pw.csv x vpw
dc Vtp {tp_lo} {tp_hi} 0.005
let y = v(VTPS) - {vsp}
let vnw = v(VNW)
wrdata {prefix}_nw.csv y vnw""")

# The channels as transistors (the sweep): sw_bias, the release level shifter and each channel
# (cells/sw_channel_*.spice with their estimated wire loads).
CHANNELS = """.include "{root}/cells/sw_channel_pw.spice"
.include "{root}/cells/sw_channel_nw.spice"
Rrel VDDA REL 1k
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Xnw VTP0 VNW B_SP B_QP B_ANW REL VDDL VDDA 0 sw_channel_nw
""" + REFERENCES + SWEEP

# The model in place of the transistors.
MODEL = """* model bench: the Verilog-A model ({corner})
.param vdd={vdd} vneg={vneg} vddl={vddl}
.control
pre_osdi {osdi}
.endc
.model swm sumwell {values}
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Ven EN 0 {vddl}
Ibias VDDA IBIAS 10u
N1 VDDA 0 VNEG VDDL EN IBIAS VTN0 VTP0 VPW VNW swm
""" + REFERENCES + SWEEP


def simulate(deck, folder, minutes=10):
    """Runs one deck with ngspice in folder; its stdout. A failure raises ModelError."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck.name} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.split("\n")
           if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small|no convergence|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise ModelError(f"{deck.name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {log}")
    return done.stdout


def printed(log, names):
    """{name: value} of ngspice's 'name = number' lines; a missing one raises ModelError."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^{name}\s*=\s*({NUMBER})\s*$", log)
        if not found:
            raise ModelError(f"{name} was not printed")
        values[name] = float(found[-1])
    return values


def table(path, names):
    """The columns names of a wrdata file (single scale, vector names on its first line)."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    head = lines[0].split() if lines else []
    missing = [name for name in names if name not in head]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(head) or 'none'})")
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()], ndmin=2)
    except ValueError:
        raise ModelError(f"{path}: a line is not numbers") from None
    if data.size == 0 or data.shape[1] != len(head):
        raise ModelError(f"{path}: no rows, or rows unlike its header")
    return [data[:, head.index(name)] for name in names]


def corner_values(header):
    """vdd, vneg, vddl and the temperature that the header sets."""
    values = {}
    for name in ("vdd", "vneg", "vddl"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})\s*$", header)
        if not found:
            raise ModelError(f"the header sets no .param {name}")
        values[name] = float(found[-1])
    found = re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", header)
    if not found:
        raise ModelError("the header sets no .temp")
    values["temp"] = float(found[-1])
    return values


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return simulate(deck, folder)


def extract(folder, header, netlist):
    """The model's parameters from block runs at the header's corner; writes folder/params.json."""
    folder = Path(folder)
    header_file = folder / "model_header.spice"
    header_file.write_text(header)
    corner = corner_values(header)
    vddl = corner["vddl"]
    head = dict(header=header_file, netlist=netlist, root=ROOT)
    log = run(folder, "sense", HEAD.format(what="the sensors", **head) + SENSE)
    sensed = printed(log, ["vsn", "vsg", "vibias"])
    vsn, vsg = sensed["vsn"], sensed["vsg"]
    vsp = vddl - vsg
    fitted = json.loads((ROOT / "model" / "fitted.json").read_text())
    a1n, a1p = float(fitted["n"]["a1"]), float(fitted["p"]["a1"])
    psum = vsn * a1n / (1 + a1n)
    nsum = vddl - vsg * a1p / (1 + a1p)
    nets = dict(vsn=f"{vsn:.6g}", psum=f"{psum:.6g}", vsp=f"{vsp:.6g}", nsum=f"{nsum:.6g}", vddl=f"{vddl:.6g}",
                nrxb=f"{vddl + 0.1:.6g}")
    log = run(folder, "networks", HEAD.format(what="the networks", **head) + NETWORKS.format(**nets))
    r = printed(log, ["pr1", "prf", "prx", "nr1", "nrf", "nrx"])
    pw = {"vs": vsn, "a1": r["prf"] / r["pr1"], "rf": r["prf"]}
    nw = {"vs": vsg, "a1": r["nrf"] / r["nr1"], "rf": r["nrf"]}
    records = {}
    for well, template, centre, sign in (("pw", SQUARE_P, vsn, -1), ("nw", SQUARE_N, vsp, 1)):
        sub = folder / f"square_{well}"
        sub.mkdir(exist_ok=True)
        deck_text = HEAD.format(what=f"the {well} squarer", **head) + template.format(
            vsn=f"{vsn:.6g}", vsp=f"{vsp:.6g}", psum=f"{psum:.6g}", nsum=f"{nsum:.6g}", vddl=f"{vddl:.6g}",
            ref_hi=f"{centre + BLOCK_SPAN:.6g}", ref_lo=f"{centre - BLOCK_SPAN:.6g}")
        run(sub, "square", deck_text)
        x, isq = table(sub / "square.csv", ["x", "isq"])
        fit = fits.fit_squarer(x, isq, SQUARER_SPAN)
        (pw if well == "pw" else nw).update({k: fit[k] for k in ("g", "x0", "i0", "s", "zs", "zn", "zp")})
        records[f"{well}_square_rms_na"] = fit["rms"] * 1e9
    for well, template, centre, slope in (("pw", AMP_P, vsn, pw["a1"]), ("nw", AMP_N, vsp, -nw["a1"])):
        sub = folder / f"amp_{well}"
        sub.mkdir(exist_ok=True)
        # the input step: the output from -0.3 V to +0.3 V (p-well) or VDDL - 0.25 V to VDDL + 0.1 V
        # (n-well), inside both limiter edges
        if well == "pw":
            step_from, step_to = centre + 0.3 / pw["a1"], centre - 0.3 / pw["a1"]
        else:
            step_from, step_to = centre + 0.25 / nw["a1"], centre - 0.1 / nw["a1"]
        deck_text = HEAD.format(what=f"the {well} amplifier", **head) + template.format(
            vsn=f"{vsn:.6g}", vsp=f"{vsp:.6g}", vddl=f"{vddl:.6g}", iload=f"{LOAD_STEP:g}",
            ref_hi=f"{centre + BLOCK_SPAN:.6g}", ref_lo=f"{centre - BLOCK_SPAN:.6g}",
            step_from=f"{step_from:.6g}", step_to=f"{step_to:.6g}", step_at=f"{STEP_AT:g}",
            step_end=f"{STEP_AT + 10e-9:g}")
        log = run(sub, "amp", deck_text)
        x, vout = table(sub / "amp.csv", ["x", "vout"])
        fit = fits.fit_limiter(x, vout, slope)
        target = pw if well == "pw" else nw
        target.update({k: fit[k] for k in ("vos", "lo", "hi", "kl", "kh")})
        records[f"{well}_limiter_rms_mv"] = fit["rms"] * 1e3
        target["rout"] = load_resistance(log)
        t, vstep = table(sub / "step.csv", ["time", "vstep"])
        step = fits.fit_step(t, vstep, STEP_AT)
        target["sr"], target["tau"] = step["sr"], step["tau"]
        records[f"{well}_step_rms_pct"] = 100 * step["rms_frac"]
    values = {f"pw_{k}": v for k, v in pw.items()}
    values.update({f"nw_{k}": v for k, v in nw.items()})
    values["ribias"] = sensed["vibias"] / 10e-6
    values["trel"] = release_time()
    result = {"corner": corner, "values": values, "records": records}
    (folder / "params.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def load_resistance(log):
    """ROUT from the amplifier deck's printed 'vload' vector (no load, then LOAD_STEP)."""
    rows = re.findall(rf"(?m)^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s*$", log.split("vload", 1)[-1])
    if len(rows) < 2:
        raise ModelError("the load step's output was not printed")
    return fits.output_resistance(float(rows[0][2]), float(rows[1][2]), LOAD_STEP)


def release_time():
    """TREL: EN to release, the sequencer's two synchroniser flops and N_BIAS cycles at 25 MHz."""
    text = (ROOT / "rtl" / "sumwell_seq.sv").read_text()
    found = re.search(r"parameter\s+int\s+N_BIAS\s*=\s*(\d+)", text)
    if not found:
        raise ModelError("rtl/sumwell_seq.sv sets no N_BIAS")
    return (2 + int(found[1])) / 25e6


def compile_model(folder):
    """model/sumwell.va compiled by OpenVAF into folder/sumwell.osdi."""
    out = Path(folder) / "sumwell.osdi"
    try:
        done = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return out


def model_card(values):
    return " ".join(f"{name}={value:.8g}" for name, value in sorted(values.items()))


def sweep_limits(vsn, vsp):
    lo, hi, _ = X_SWEEP
    return dict(tn_hi=f"{vsn - lo:.6g}", tn_lo=f"{vsn - hi:.6g}", tp_lo=f"{vsp + lo:.6g}", tp_hi=f"{vsp + hi:.6g}")


def sweep_model(folder, params, osdi, tag="model"):
    """The model's VPW against x and VNW against y over the dVt sweep: (x, vpw, y, vnw)."""
    folder = Path(folder)
    values, corner = params["values"], params["corner"]
    vsn, vsp = values["pw_vs"], corner["vddl"] - values["nw_vs"]
    text = MODEL.format(corner=tag, osdi=osdi, values=model_card(values), vdd=corner["vdd"], vneg=corner["vneg"],
                        vddl=corner["vddl"], vsn=f"{vsn:.6g}", vsp=f"{vsp:.6g}", prefix="model",
                        **sweep_limits(vsn, vsp))
    run(folder, tag, text)
    x, vpw = table(folder / "model_pw.csv", ["x", "vpw"])
    y, vnw = table(folder / "model_nw.csv", ["y", "vnw"])
    return x, vpw, y, vnw


def sweep_transistors(folder, header, netlist, params):
    folder = Path(folder)
    values, corner = params["values"], params["corner"]
    vsn, vsp = values["pw_vs"], corner["vddl"] - values["nw_vs"]
    text = HEAD.format(what="the channels as transistors", header=folder / "model_header.spice", netlist=netlist,
                       root=ROOT) + CHANNELS.format(root=ROOT, vsn=f"{vsn:.6g}", vsp=f"{vsp:.6g}", prefix="sweep",
                                                    **sweep_limits(vsn, vsp))
    run(folder, "channels", text)
    x, vpw = table(folder / "sweep_pw.csv", ["x", "vpw"])
    y, vnw = table(folder / "sweep_nw.csv", ["y", "vnw"])
    return x, vpw, y, vnw


def largest_difference(x_model, v_model, x_circuit, v_circuit):
    """(largest |model - circuit| in V, the x where it lies); both on one grid, else ModelError."""
    xm, vm, xc, vc = fits._arrays(x_model, v_model, x_circuit, v_circuit)
    if xm.size < 2 or np.max(np.abs(xm - xc)) > 1e-6:
        raise ModelError("the model and the transistors were not swept on one grid")
    error = np.abs(vm - vc)
    worst = int(np.argmax(error))
    return float(error[worst]), float(xm[worst])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: error: {error.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    try:
        params = extract(folder, header, netlist)
        osdi = compile_model(folder)
        xm, pm, ym, nm = sweep_model(folder, params, osdi)
        xt, pt, yt, nt = sweep_transistors(folder, header, netlist, params)
        pw_err, pw_at = largest_difference(xm, pm, xt, pt)
        nw_err, nw_at = largest_difference(ym, nm, yt, nt)
    except (ModelError, fits.ParamError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    values = params["values"]
    for well, x, v_model, v_circuit in (("pw", xm, pm, pt), ("nw", ym, nm, nt)):
        outside = np.abs(x) > SQUARER_SPAN
        if outside.any():
            print(f"note: {well}: {int(outside.sum())} of {x.size} sweep points lie beyond the squarer's fitted span "
                  f"(|x| <= {SQUARER_SPAN} V); the largest difference there is "
                  f"{1000 * float(np.max(np.abs(v_model - v_circuit)[outside])):.2f} mV")
        forward = v_circuit > FORWARD_VALID["pw"] if well == "pw" else \
            (params["corner"]["vddl"] - v_circuit) > FORWARD_VALID["nw"]
        if forward.any():
            print(f"note: {well}: at {int(forward.sum())} sweep points the transistors' well is beyond the kit's stated "
                  f"model validity for forward body bias (R12); the largest difference there is "
                  f"{1000 * float(np.max(np.abs(v_model - v_circuit)[forward])):.2f} mV")
    print(f"pwell_err_mv = {1000 * pw_err:.4g}")
    print(f"pwell_err_at_x_mv = {1000 * pw_at:.4g}")
    print(f"nwell_err_mv = {1000 * nw_err:.4g}")
    print(f"nwell_err_at_y_mv = {1000 * nw_at:.4g}")
    print(f"sweep_points = {xm.size}")
    for well in ("pw", "nw"):
        for key, unit, scale in PRINTED:
            print(f"{well}_{key}{unit} = {scale * values[f'{well}_{key}']:.5g}")
    print(f"ribias_kohm = {1e-3 * values['ribias']:.5g}")
    print(f"trel_ns = {1e9 * values['trel']:.5g}")
    for name, value in sorted(params["records"].items()):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
