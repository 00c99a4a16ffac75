#!/usr/bin/env python3
"""sw_net_pw drawn: the p-well difference and squarer-scaling network as one res_high_po array.

    $PYTHON_EXE layout/sw_net_pw.py [OUT.gds]        (default build/gds/sw_net_pw.gds)

The units and their wiring come from cells/sw_net_pw.spice, which model/fit.py generates
from its fit (the unit counts and fractional lengths of R1, RF, RX, RN and the divider). Every
unit is a vertical 0.69 um poly stripe of its own length, drawn from the kit's layers (poly,
poly-resistor marker, RPM, PSDM and NPC over the array, a 0.19 x 2.0 um contact slot in each
head, li1 and metal 1 over it). Matching: the units stand side by side in one array, the chains
that set a ratio interleaved (R1 sensor side, R1 reference side, RF sensor side, RF feedback,
unit by unit), RX, RN and the divider beside them, one dummy unit at each end (both ends on
VSS: a shorted dummy, which LVS drops). Wiring: each connection between two units, or from a
unit to a port, is one metal-2 track of its own above or below the array (the head it leaves),
reached from the head by metal 1 and a via; each port's track runs to the cell's left edge and
carries its label. A P+ tap ring on VSS guards the array and ties the substrate.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "sw_net_pw"

# layers (GDS layer, datatype)
POLY, POLYRES, RPM, PSDM, NPC = (66, 20), (66, 13), (86, 20), (94, 20), (95, 20)
LICON, LI, MCON, M1, VIA1, M2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
TAP = (65, 44)
M2_LABEL = (69, 5)
M2_PIN = (69, 16)

W = 0.69            # unit width (the networks' res_high_po unit)
HEAD = 2.1          # poly head beyond the resistor body, holding the 2.0 um contact slot
PITCH = 1.69        # unit pitch: 1.0 um of poly space between units
TRACK = 0.6         # metal-2 track pitch (0.3 wide, 0.3 space)
TRACK_W = 0.3


def um(value):
    """Micrometres to database units (1 nm), on the 5 nm grid."""
    return int(round(value * 200)) * 5


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def read_units(path):
    """[(name, a, b, length_um)] of the res_high_po units and the port order of the subcircuit."""
    ports, units = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X") and len(words) >= 5 and words[4] == "sky130_fd_pr__res_high_po":
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
            if float(sizes.get("w", 0)) != W:
                raise SystemExit(f"{path}: {words[0]} is not a {W} um unit")
            units.append((words[0], words[1], words[2], float(sizes["l"])))
        elif words[0].upper().startswith("X") or words[0][0].upper() in "RCMQ":
            raise SystemExit(f"{path}: {words[0]} is not a res_high_po unit; this array draws only those")
    if not ports or not units:
        raise SystemExit(f"{path}: no subcircuit with res_high_po units")
    return ports, units


def order(units):
    """Interleave the matched chains unit by unit; the rest follow in netlist order."""
    groups = {}
    for unit in units:
        groups.setdefault(re.sub(r"\d+$", "", unit[0]), []).append(unit)
    matched = [key for key in groups if key.startswith(("XR1", "XRF"))]
    placed = []
    for position in range(max((len(groups[key]) for key in matched), default=0)):
        for key in matched:
            if position < len(groups[key]):
                placed.append(groups[key][position])
    return placed + [unit for unit in units if unit not in placed]


def orient(units, ground="VSS"):
    """Each unit as (name, top net, bottom net, l), so that every net but the ground has all its
    heads on one side of the array (the chains are paths: a two-colouring of nets by units)."""
    side = {}
    for name, a, b, l in units:
        for net, other in ((a, b), (b, a)):
            if net == ground or net in side:
                continue
            side[net] = "top" if side.get(other) != "top" else "bottom"
            # spread the colour along the chain: units are listed in chain order
    oriented = []
    for name, a, b, l in units:
        if side.get(a) == "bottom" or side.get(b) == "top":
            a, b = b, a
        if (a != ground and side[a] != "top") or (b != ground and side[b] != "bottom"):
            raise SystemExit(f"{name}: its nets {a} and {b} cannot sit on opposite sides of the array")
        oriented.append((name, a, b, l))
    return oriented


def draw(schematic, out):
    ports, units = read_units(schematic)
    units = order(orient(units))
    dummy = ("DUMMY", "VSS", "VSS", 200.0)
    column = [dummy] + units + [dummy]
    length = max(unit[3] for unit in column)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    # terminals: (net, x, top or bottom, y of the head's outer end)
    heads = []
    for index, (name, a, b, l) in enumerate(column):
        x = index * PITCH
        y0, y1 = -l / 2, l / 2
        box(top, layout, POLY, x, y0 - HEAD, x + W, y1 + HEAD)
        box(top, layout, POLYRES, x, y0, x + W, y1)
        for ya, yb, net, side in ((y1, y1 + HEAD, a, "top"), (y0 - HEAD, y0, b, "bottom")):
            lo = ya + 0.02 if side == "top" else yb - 2.02
            box(top, layout, LICON, x + 0.25, lo, x + 0.44, lo + 2.0)
            box(top, layout, LI, x, ya - 0.06 if side == "top" else ya, x + W, yb if side == "top" else yb + 0.06)
            for row in range(6):
                yc = (ya + 0.035 + row * 0.36) if side == "top" else (yb - 0.035 - 0.17 - row * 0.36)
                box(top, layout, MCON, x + 0.26, yc, x + 0.43, yc + 0.17)
            box(top, layout, M1, x + 0.05, ya - 0.035 if side == "top" else ya, x + W - 0.05,
                yb if side == "top" else yb + 0.035)
            heads.append((net, name, x, side, yb if side == "top" else ya))
    x_end = (len(column) - 1) * PITCH + W
    # implants and resistor marker over the whole array
    box(top, layout, RPM, -0.29, -length / 2 - 2.3, x_end + 0.29, length / 2 + 2.3)
    box(top, layout, NPC, -0.095, -length / 2 - 2.195, x_end + 0.095, length / 2 + 2.195)
    box(top, layout, PSDM, -0.11, -length / 2 - 2.21, x_end + 0.11, length / 2 + 2.21)

    # nets: every head on a net joins that net's metal-2 track on its own side of the array
    nets = {}
    for net, name, x, side, y in heads:
        nets.setdefault((net, side), []).append((x, y))
    tracks = {"top": length / 2 + HEAD + 1.0, "bottom": -length / 2 - HEAD - 1.0}
    x_left = -3.0
    x0 = x_left - 1.5       # the tap ring's left side, on VSS
    labelled = set()
    for (net, side), points in sorted(nets.items(), key=lambda item: min(p[0] for p in item[1])):
        is_port = net in ports
        if len(points) < 2 and not is_port:
            continue
        step = TRACK if side == "top" else -TRACK
        y_track = tracks[side]
        tracks[side] += step
        xs = [p[0] for p in points]
        x_from = x0 if net == "VSS" else x_left if is_port else min(xs) + 0.185
        box(top, layout, M2, x_from, y_track - TRACK_W / 2, max(xs) + 0.505, y_track + TRACK_W / 2)
        for x, y in points:
            lo, hi = sorted((y, y_track))
            box(top, layout, M1, x + 0.185, lo, x + 0.505, hi + 0.16)
            box(top, layout, M1, x + 0.185, y_track - 0.16, x + 0.505, y_track + 0.16)
            box(top, layout, VIA1, x + 0.27, y_track - 0.075, x + 0.42, y_track + 0.075)
            box(top, layout, M2, x + 0.185, y_track - 0.16, x + 0.505, y_track + 0.16)
        if is_port and net not in labelled and net != "VSS":
            box(top, layout, M2_PIN, x_left, y_track - TRACK_W / 2, x_left + 0.6, y_track + TRACK_W / 2)
            top.shapes(layout.layer(*M2_LABEL)).insert(db.Text(net, db.Trans(db.Vector(um(x_left + 0.3), um(y_track)))))
            labelled.add(net)
    missing = [port for port in ports if port not in labelled and port != "VSS"]
    labelled.add("VSS")
    if missing:
        raise SystemExit(f"ports with no unit: {', '.join(missing)}")

    # P+ tap ring on VSS round the array and its tracks, joined to VSS by metal 1
    x1 = x_end + 1.5
    y0, y1 = tracks["bottom"] - 1.0, tracks["top"] + 1.0
    ring = 0.5
    for bx1, by1, bx2, by2 in ((x0, y0, x1, y0 + ring), (x0, y1 - ring, x1, y1),
                               (x0, y0, x0 + ring, y1), (x1 - ring, y0, x1, y1)):
        box(top, layout, TAP, bx1, by1, bx2, by2)
        box(top, layout, PSDM, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        box(top, layout, LI, bx1, by1, bx2, by2)
        box(top, layout, M1, bx1, by1, bx2, by2)
        horizontal = (bx2 - bx1) > (by2 - by1)
        span = (bx2 - bx1) if horizontal else (by2 - by1)
        # the vertical sides leave the corners to the horizontal ones (no overlapping contacts)
        skip = 0.0 if horizontal else 0.75
        for k in range(int((span - 0.5 - 2 * skip) / 0.5)):
            c = (bx1 if horizontal else by1 + skip) + 0.25 + k * 0.5
            if horizontal:
                box(top, layout, LICON, c, by1 + 0.165, c + 0.17, by1 + 0.335)
                box(top, layout, MCON, c, by1 + 0.165, c + 0.17, by1 + 0.335)
            else:
                box(top, layout, LICON, bx1 + 0.165, c, bx1 + 0.335, c + 0.17)
                box(top, layout, MCON, bx1 + 0.165, c, bx1 + 0.335, c + 0.17)
    # the VSS port: its label on the ring's metal 1 is in metal 2 over a via stack at the left
    box(top, layout, M2, x0, y0, x0 + ring, y1)
    for k in range(int((y1 - y0 - 1.0) / 1.0)):
        yc = y0 + 0.5 + k * 1.0
        box(top, layout, VIA1, x0 + 0.175, yc, x0 + 0.325, yc + 0.15)
    box(top, layout, M2_PIN, x0, y0 + 1.0, x0 + ring, y0 + 1.6)
    top.shapes(layout.layer(*M2_LABEL)).insert(db.Text("VSS", db.Trans(db.Vector(um(x0 + ring / 2), um(y0 + 1.3)))))

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return len(column)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / f"{CELL}.gds"
    count = draw(ROOT / "cells" / f"{CELL}.spice", out)
    print(f"{CELL}: {count} units (2 dummies) written to {out}")


if __name__ == "__main__":
    main(sys.argv)
