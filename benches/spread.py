#!/usr/bin/env python3
"""Ring-frequency spread over process, with the wells on sumwell and at the rails.

The command bench of the rows spread and spread_stretch. At the corner that signoff
gives (its supplies; temperature 125 C from the row), it simulates the ring at the
processes ss, tt and ff: once with sumwell's two channels driving the wells
(benches/main.sp, make's main job: sw_bias, both channels and the level shifter as
transistors, enabled by bench levels, the steady state that the sequencer leads to;
the operating point, then the ring running for 38 ns on the wells through 1 kOhm and
50 pF) and once with the wells at the rails (p-well at VSS, n-well at VDDL). Each process gets its own
copy of $SIGNOFF_HEADER with the transistor corner changed; the passives stay the
corner's. Every ring transient caps its time step at 5 ps (design review L9: at 0.1 ns
the crossings snap to the grid and the ring reads 2.5 to 8 % slow). Prints

    spread.ratio = ((f_ff - f_ss) / f_tt with sumwell) / ((f_ff - f_ss) / f_tt at the rails)

and the six frequencies. With --halve it runs every deck again at half the step and
prints step_change_pct, the largest change of any of the six frequencies (the record of
`make ring-step`, runs/ring_step.md). With --edges it also runs the ring at ss and ff with
its wells held by bench sources at the output ranges' edges (ss: VPW +0.4 V, VNW VDDL - 0.4 V,
the most forward; ff: VPW -0.5 V, VNW VDDL + 0.15 V, the most reverse) and prints
edge_ratio, the same ratio with those in place of sumwell's: the lowest any controller held to
the output ranges can reach (the record of `make spread-edges`, runs/spread_edges.md). Works in
$SIGNOFF_DIR; any failed simulation or unparsed figure exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("ss", "tt", "ff")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpreadError(Exception):
    pass


def with_process(header, process):
    """The header with its transistor corner changed to process (its fet parameters and discrete corner files)."""
    found = re.findall(r"parameters_fet_(\w\w)\.spice", header)
    if len(set(found)) != 1:
        raise SpreadError(f"the header names {len(set(found))} transistor corners ({', '.join(sorted(set(found))) or 'none'}), one expected")
    old = found[0]
    text = header.replace(f"parameters_fet_{old}.spice", f"parameters_fet_{process}.spice")
    text = re.sub(rf"corners/{old}(\.spice|/)", rf"corners/{process}\1", text)
    if f"parameters_fet_{process}.spice" not in text:
        raise SpreadError(f"could not set process {process} in the header")
    return text


def spread_ratio(with_sumwell, at_rails):
    """((ff - ss)/tt with sumwell) / ((ff - ss)/tt at the rails); each argument maps process -> frequency."""
    for name, table in (("with sumwell", with_sumwell), ("at the rails", at_rails)):
        missing = [process for process in PROCESSES if not table.get(process, 0) > 0]
        if missing:
            raise SpreadError(f"no positive ring frequency {name} at {', '.join(missing)}")
    rails = (at_rails["ff"] - at_rails["ss"]) / at_rails["tt"]
    if rails <= 0:
        raise SpreadError(f"at the rails ff ({at_rails['ff']:.4g}) is not faster than ss ({at_rails['ss']:.4g}): the corners are not what they claim")
    return (with_sumwell["ff"] - with_sumwell["ss"]) / with_sumwell["tt"] / rails


def figures(log, names):
    """{name: value} of 'name = number' lines; a missing or failed one raises SpreadError."""
    values = {}
    for name in names:
        match = re.search(rf"(?im)^{name}\s*=\s*({NUMBER})(?:\s|$)", log)
        if not match:
            raise SpreadError(f"{name} was not measured")
        values[name] = float(match[1])
    return values


STEP = "5p"

# With sumwell: make's main job, benches/main.sp (both channels enabled, the ring running on
# the wells), under this process's header; the last .param tmax wins, so this run's step holds.
SUMWELL = """* spread: sumwell's two channels on the ring's wells, process {process}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.include "{root}/benches/main.sp"
.param tmax={tmax}
.end
"""

RAILS_WELLS = (0, 0)   # the p-well at VSS, the n-well at VDDL


# The output ranges (the specification's): VPW -0.5 to +0.4 V; VNW from VDDL - 0.4 V (forward)
# to 1.55 V at VDDL 1.4 V (reverse, VDDL + 0.15 V).
PW_FORWARD, PW_REVERSE = 0.4, -0.5
NW_FORWARD, NW_REVERSE = -0.4, 0.15

WELLS = """* spread: the ring with its wells held at {what}, process {process}
.include "{header}"
.include "{kit}"
.include "{root}/benches/ring.spice"
Vddr VDDR 0 {{vddl}}
Vpw PWL 0 {vpw:g}
Vnw NWL 0 {{vddl{vnw:+g}}}
Vren RENS 0 PWL(0 0 2n 0 3n {{vddl}})
Rren RENS REN 200
Xring REN RING VDDR 0 PWL NWL ring15
.param tmax={tmax}
.tran 5p 40n 0 {{tmax}}
.meas tran ring_t1 when v(RING)={{vddl/2}} rise=2 from=4n
.meas tran ring_t2 when v(RING)={{vddl/2}} rise=6 from=4n
.meas tran ring_mhz param='4/(ring_t2-ring_t1)/1e6'
.end
"""


def edge_wells(process):
    """(VPW, VNW - VDDL) at the range edge that pulls this process toward typical."""
    if process == "ss":
        return PW_FORWARD, NW_FORWARD
    if process == "ff":
        return PW_REVERSE, NW_REVERSE
    raise SpreadError(f"no range edge pulls process {process!r} toward typical")


def run_edges(folder, header, kit, tmax):
    """{process: MHz} of the ring at ss and ff with the wells at their range edges."""
    frequencies = {}
    for process in ("ss", "ff"):
        copy = folder / f"header_{process}.spice"
        copy.write_text(with_process(header, process))
        vpw, vnw = edge_wells(process)
        deck = folder / f"edges_{process}.sp"
        deck.write_text(WELLS.format(what="the output ranges' edges", process=process, header=copy, kit=kit, root=ROOT,
                                     tmax=tmax, vpw=vpw, vnw=vnw))
        frequencies[process] = figures(simulate(deck, folder), ["ring_mhz"])["ring_mhz"]
        print(f"edges_{process}_ring_mhz = {frequencies[process]:.6g}")
    return frequencies


def uses_step(deck):
    """Whether the deck's one .tran line takes its maximum step from {tmax}; else SpreadError."""
    found = re.findall(r"(?im)^\.tran\s.*$", deck)
    if len(found) != 1 or "{tmax}" not in found[0]:
        raise SpreadError(f"the deck has {len(found)} .tran lines, one with a {{tmax}} maximum step expected")
    return True


def step_change(coarse, fine):
    """The largest |fine/coarse - 1| in percent over the frequencies that both tables hold."""
    if set(coarse) != set(fine) or not coarse:
        raise SpreadError("the two step sizes measured different frequencies")
    if not all(value > 0 for value in list(coarse.values()) + list(fine.values())):
        raise SpreadError("a ring frequency is not positive")
    return max(abs(fine[key] / coarse[key] - 1) * 100 for key in coarse)


def simulate(deck, folder, minutes=20):
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpreadError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpreadError(f"{deck.name} had not finished after {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n") if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small", line)]
    if done.returncode != 0 or bad:
        raise SpreadError(f"{deck.name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {log}")
    return done.stdout


def run_all(folder, header, netlist, kit, tmax, tag=""):
    """Six ring frequencies {(kind, process): MHz} at maximum step tmax; prints each figure."""
    uses_step((ROOT / "benches" / "main.sp").read_text())
    frequencies = {}
    for process in PROCESSES:
        copy = folder / f"header_{process}.spice"
        copy.write_text(with_process(header, process))
        for kind, template in (("sumwell", SUMWELL), ("rails", WELLS)):
            deck = folder / f"{kind}_{process}{tag}.sp"
            deck.write_text(template.format(process=process, header=copy, netlist=netlist, kit=kit, root=ROOT, tmax=tmax,
                                            what="the rails", vpw=RAILS_WELLS[0], vnw=RAILS_WELLS[1]))
            names = ["ring_mhz", "vpw_v", "vnw_v"] if kind == "sumwell" else ["ring_mhz"]
            values = figures(simulate(deck, folder), names)
            frequencies[(kind, process)] = values["ring_mhz"]
            for name, value in values.items():
                print(f"{kind}_{process}_{name}{tag} = {value:.6g}")
    return frequencies


def ratio_of(frequencies):
    with_sumwell = {process: frequencies[("sumwell", process)] for process in PROCESSES}
    at_rails = {process: frequencies[("rails", process)] for process in PROCESSES}
    return spread_ratio(with_sumwell, at_rails)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--halve", action="store_true", help="run again at half the step and print step_change_pct")
    parser.add_argument("--edges", action="store_true", help="also the ring with its wells at the range edges: edge_ratio")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    except KeyError as error:
        print(f"spread: error: {error.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 1
    try:
        if not kit.is_file():
            raise SpreadError(f"no kit cells at {kit}")
        coarse = run_all(folder, header, netlist, kit, STEP)
        print(f"ratio = {ratio_of(coarse):.5f}")
        if args.edges:
            edges = run_edges(folder, header, kit, STEP)
            at_rails = {process: coarse[("rails", process)] for process in PROCESSES}
            with_edges = {"ss": edges["ss"], "tt": at_rails["tt"], "ff": edges["ff"]}
            print(f"edge_ratio = {spread_ratio(with_edges, at_rails):.5f}")
        if args.halve:
            half = f"{float(STEP[:-1]) / 2:g}p"
            fine = run_all(folder, header, netlist, kit, half, tag="_half")
            print(f"ratio_half = {ratio_of(fine):.5f}")
            print(f"step_change_pct = {step_change(coarse, fine):.4f}")
    except SpreadError as error:
        print(f"spread: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
