#!/usr/bin/env python3
"""The sequencer's logic benches in Icarus: the self-checking bench and the reset test.

Command bench of the rows logic_bench and logic_reset (no analog corner bears on them).
Each test runs twice: on the RTL (rtl/sumwell_seq.sv) and on the synthesised netlist
(build/seq/sumwell_seq.v, made by `make seq`) with the kit's functional cell models.
Prints

    failures = N        the self-checking bench's failed checks, both runs added
    reset_unknown = N   outputs found x or z after reset, both runs added

and each run's own count. A missing tool or file, a compile error, a run that does not
finish, or a run that prints no count is an error (exit 1), never a zero.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")


class LogicError(Exception):
    pass


def count(log, name):
    """The one integer printed as 'name = N' in a run's log."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", log)
    if len(found) != 1:
        raise LogicError(f"'{name} = N' printed {len(found)} times, once expected")
    return int(found[0])


def add_count(totals, name, value):
    """Adds one run's count to the total of its name (the RTL's and the netlist's runs add up)."""
    if name not in totals:
        raise LogicError(f"no total named {name}")
    totals[name] += value
    return totals


def run(bench, design, folder, gate_level=False, seconds=300):
    """Compile and run one bench on one design; return its log."""
    out = Path(folder) / f"{Path(bench).stem}{'_gates' if gate_level else '_rtl'}.vvp"
    argv = ["iverilog", "-g2012", "-o", str(out)]
    sources = [str(bench), *map(str, design)]
    if gate_level:
        argv += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    try:
        built = subprocess.run(argv + sources, capture_output=True, text=True, timeout=seconds)
        if built.returncode != 0:
            raise LogicError(f"iverilog failed on {Path(bench).name}: {(built.stderr or built.stdout).strip()[:300]}")
        done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise LogicError(f"{error.filename} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(bench).name} had not finished after {seconds} s") from None
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise LogicError(f"{Path(bench).name} did not finish: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def main():
    kit = [Path(os.environ.get("PDK_ROOT", "/opt/pdk"), part) for part in KIT_VERILOG]
    netlist = ROOT / "build" / "seq" / "sumwell_seq.v"
    try:
        for path in [netlist, *kit]:
            if not path.is_file():
                raise LogicError(f"{path} not found" + (" (run make seq)" if path == netlist else ""))
        designs = {"rtl": ([ROOT / "rtl" / "sumwell_seq.sv"], False), "gates": ([netlist, *kit], True)}
        totals = {"failures": 0, "reset_unknown": 0}
        folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sumwell_logic_")
        for bench, name in (("sumwell_seq_tb.sv", "failures"), ("sumwell_seq_reset.sv", "reset_unknown")):
            for label, (design, gates) in designs.items():
                log = run(ROOT / "rtl" / "tb" / bench, design, folder, gates)
                Path(folder, f"{Path(bench).stem}_{label}.log").write_text(log)
                value = count(log, name)
                print(f"{name}_{label} = {value}")
                add_count(totals, name, value)
        for name, value in totals.items():
            print(f"{name} = {value}")
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
