#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, and its slack at each corner.

Command bench of the rows flow_violations, flow_slack_slow and flow_slack_fast (the flow
runs once; it names its own slow and fast corners). Runs ORFS on flow/config.mk in
build/flow (emptied first), then OpenSTA on the routed database, one corner loaded at a
time, with the flow's parasitics and the SDC's 5 % derate. Prints

    violations = N        detailed-routing DRC violations plus antenna violations left
    slack_slow_ns = S     worst of setup and hold slack at the slow corner (ss, 100 C, 1.40 V)
    slack_fast_ns = S     the same at the fast corner (ff, -40 C, 1.56 V)

A flow that fails, a missing report or an unparsed figure is an error (exit 1).
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = Path("results/sky130hd/sumwell_seq/base")
LOGS = Path("logs/sky130hd/sumwell_seq/base")
LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v40.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v56.lib"}


class FlowError(Exception):
    pass


def worst_slacks(log):
    """(setup, hold) in ns from OpenSTA's report_worst_slack -max and -min."""
    setup = re.findall(r"(?m)^worst slack max (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log)
    hold = re.findall(r"(?m)^worst slack min (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError(f"OpenSTA printed {len(setup)} setup and {len(hold)} hold slacks, one of each expected")
    return float(setup[0]), float(hold[0])


def corner_slack(setup, hold):
    """The corner's figure: the worse (smaller) of its setup and hold slacks, in ns."""
    return min(setup, hold)


def violations(route_metrics, antenna_log):
    """Detailed-routing DRC errors after the last iteration, plus antenna violations."""
    if "detailedroute__route__drc_errors" not in route_metrics:
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors")
    found = re.findall(r"Found (\d+) (?:pin|net) violations", antenna_log)
    if not found:
        raise FlowError("the antenna check printed no count")
    # the check runs more than once; the last pin and net counts are the final state
    return int(route_metrics["detailedroute__route__drc_errors"]) + int(found[-1]) + int(found[-2] if len(found) > 1 else 0)


def run(argv, log, env, minutes):
    try:
        done = subprocess.run(argv, cwd=WORK, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise FlowError(f"{argv[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{argv[0]} had not finished after {minutes} minutes") from None
    (WORK / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(argv[:2])} failed (exit {done.returncode}); see {WORK / log}")
    return done.stdout + done.stderr


def main():
    try:
        flow_home, pdk = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        env = os.environ | {"SUMWELL_ROOT": str(ROOT), "NUM_CORES": str(min(4, os.cpu_count() or 1)), "TMPDIR": "/tmp"}
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk"], "flow.log", env, 20)
        metrics = json.loads((WORK / LOGS / "5_2_route.json").read_text())
        route_log = (WORK / LOGS / "5_2_route.log").read_text()
        print(f"violations = {violations(metrics, route_log)}")
        for corner, lib in LIBS.items():
            corner_env = env | {"RESULTS": str(RESULTS), "LIB": f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{lib}"}
            log = run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "slack.tcl")], f"slack_{corner}.log", corner_env, 5)
            setup, hold = worst_slacks(log)
            print(f"setup_{corner}_ns = {setup:.4f}")
            print(f"hold_{corner}_ns = {hold:.4f}")
            print(f"slack_{corner}_ns = {corner_slack(setup, hold):.4f}")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
