#!/usr/bin/env python3
"""Writes the measurement lines of benches/design/pw_r11.sp (between its markers): for every
1.8 V device of sw_amp_pw (its VDDA-good detector) and sw_vddl_ok, a behavioural source whose
value is the largest difference between any two of the device's terminals, and its measure.

    python3 benches/design/r11_lines.py > /tmp/lines; then paste between the deck's markers.
The device lists are read from the cells, so a device added there is not missed.
"""
import re
import sys

CELLS = (("cells/sw_amp_pw.spice", "xpw.xamp", "A", {"VSS": "0", "VDDL": "VDDL", "VDDA": "VDDA"}),
         ("cells/sw_vddl_ok.spice", "xok", "K", {"VSS": "0", "VDDL": "VDDL", "VDDA": "VDDA", "REL": "REL", "RELQ": "RELQ"}))


def nest(func, terms):
    expr = terms[0]
    for term in terms[1:]:
        expr = f"{func}({expr}, {term})"
    return expr


def main():
    sources, measures, names = [], [], []
    for path, prefix, tag, ports in CELLS:
        found = 0
        for line in open(path):
            words = line.split()
            if len(words) < 6 or not words[0].upper().startswith("X") or "fet_01v8" not in words[5]:
                continue
            nodes = sorted({ports.get(n, f"{prefix}.{n.lower()}") for n in words[1:5]})
            volts = ["0" if n == "0" else f"v({n})" for n in nodes]
            name = f"{tag}_{words[0][1:].upper()}"
            sources.append(f"B{name} {name} 0 V = {nest('max', volts)} - {nest('min', volts)}")
            measures.append(f"meas tran {name.lower()}_v max v({name})")
            names.append(name.lower() + "_v")
            found += 1
        if not found:
            sys.exit(f"no 1.8 V device found in {path}")
    print("\n".join(sources))
    print("* --- control lines")
    print("\n".join(measures))
    # a running maximum (a nested max() of this many terms stalls ngspice's expression parser)
    print(f"let r11_max_v = {names[0]}")
    for name in names[1:]:
        print(f"let r11_max_v = r11_max_v + ({name} - r11_max_v) * ({name} gt r11_max_v)")


if __name__ == "__main__":
    main()
