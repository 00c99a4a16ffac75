#!/usr/bin/env python3
"""sw_square_n drawn: the p-well channel's translinear squarer.

    $PYTHON_EXE layout/sw_square_n.py [OUT.gds]        (default build/gds/sw_square_n.gds)

Devices and sizes come from cells/sw_square_n.spice; this script places them. Every MOS is one
finger drawn from the kit's layers: a horizontal diffusion, a vertical gate with its contact
above the diffusion, a column of contacts at each end. The devices stand in one row:

  core      the translinear quad, its pedestal copies and the reference stack, mirror-symmetric
            about M4C, so that the A half (M1CA, M2CA, MQA) and the B half (M1CB, M2CB, MQB), and
            the two pedestal copies MR1 and MR2, share one centroid; a dummy opposite M3C and one
            at each end (all terminals on VSS). M2CA, M2CB and M4C have their body at their
            source: each sits in its own p-well inside deep n-well, with an n-well ring on VDDA.
  nmos      the bias diode, shunts and shunt copies (each side's copies beside its shunt), OTA load
  pmos      the VDDA-bodied pfets in one n-well: bias units, fold, pedestal turn-round, output
            mirror (its three diode units and one output unit interleaved with the pedestal's)
  wells     the pfets whose body is their source (followers, self-cascodes, OTA pair), each
            body in its own n-well
Above the row a channel holds one metal-2 track for each net; each device terminal rises on
metal 1 to its net's track. Above the channel the resistors (RT, RB: the 6:2 divider; RN: 4
units) lie in one array of horizontal res_high_po units, interdigitated so that RT, RB and RN
share one centroid, with a dummy unit at each end. Each net's heads at one end of the array
meet on a metal-3 column that drops to its track where the net leaves the array. The MIM
capacitor sits beside the array. A P+ tap ring on VSS guards the block; each port's track
runs to the left and carries its label.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "sw_square_n"

# layers (GDS layer, datatype)
DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, POLYRES, RPM, NSDM, PSDM, NPC = (66, 20), (66, 13), (86, 20), (93, 44), (94, 20), (95, 20)
LICON, LI, MCON, M1, VIA1, M2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
M2_LABEL, M2_PIN = (69, 5), (69, 16)

GAP = 0.4           # diffusion to diffusion inside a group (implants meet half way)
TRACK = 0.6         # metal-2 track pitch (0.3 wide, 0.3 space)
RW, HEAD, RPITCH = 0.69, 2.1, 1.69      # resistor unit width, head, pitch (as in sw_net_pw)
COLUMN = 0.8        # metal-3 column pitch at the array's ends

# the row, left to right: (group kind, body net, [devices or "tap"])
CORE = [
    ("nsub", "VSS", ["tap", "XDC0", "XMR1", "XMQA"]),
    ("niso", "QA", ["tap", "XM2CA"]),
    ("nsub", "VSS", ["tap", "XM1CA", "XM3C"]),
    ("niso", "NR", ["tap", "XM4C", "tap"]),
    ("nsub", "VSS", ["XDC1", "XM1CB", "tap"]),
    ("niso", "QB", ["XM2CB", "tap"]),
    ("nsub", "VSS", ["XMQB", "XMR2", "XDC2", "tap"]),
]
NMOS = [("nsub", "VSS", ["tap", "XNB0", "XNIA", "XNB1", "XNIB", "XCA1", "XMSA", "XCA2",
                         "XCB2", "XMSB", "XCB1", "XLA", "XLB", "XNI"])]
PMOS = [("pwell", "VDDA", ["tap", "XPB0", "XPB1", "XPB2", "XPB3", "XPA0", "XPC0", "tap",
                           "XPF", "XPT", "XPA1", "XPC1", "XPB4", "XPB5", "tap", "XPB6", "XPB7",
                           "XFA0", "XFB1", "XFA1", "XFB0", "tap",
                           "XPD0", "XPO0", "XPD2", "XPO1", "tap", "XPO3", "XPD3", "XPO2", "XPD1",
                           "tap", "XPI0", "XPI1", "tap"])]
WELLS = [("pwell", "RXA", ["tap", "XM1A"]), ("pwell", "EA", ["tap", "XK1A"]),
         ("pwell", "RXB", ["tap", "XM1B"]), ("pwell", "EB", ["tap", "XK1B"]),
         ("pwell", "TL", ["tap", "XOA", "XOB"])]
# the resistor array, bottom to top (XRD0, XRD1: the dummy units, both ends on VSS)
ARRAY = ["XRD0", "XRT0", "XRN0", "XRT1", "XRB0", "XRT2", "XRN1", "XRN2", "XRT3", "XRB1", "XRT4",
         "XRN3", "XRT5", "XRD1"]


def um(value):
    """Micrometres to database units (1 nm), on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.stripes = []       # (net, x centre, y bottom): metal-1 risers to the channel
        self.columns = []       # (net, x centre, y top): metal-3 drops from the array

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def label(self, net, x, y):
        self.box(M2_PIN, x, y - 0.15, x + 0.6, y + 0.15)
        self.top.shapes(self.layout.layer(*M2_LABEL)).insert(
            db.Text(net, db.Trans(db.Vector(um(x + 0.3), um(y)))))

    def contacts(self, x, y0, y1, end):
        """A column of licons (0.17) at x..x+0.17 between y0 and y1 with `end` enclosure, li over
        them, mcons on the li, and the first y of metal 1 over the mcons."""
        n = int((y1 - y0 - 2 * end - 0.17) / 0.34 + 1e-9) + 1
        ys = (y0 + y1 - (0.17 + (n - 1) * 0.34)) / 2
        for k in range(n):
            self.box(LICON, x, ys + k * 0.34, x + 0.17, ys + k * 0.34 + 0.17)
        top = ys + (n - 1) * 0.34 + 0.17
        self.box(LI, x, ys - 0.08, x + 0.17, top + 0.08)
        y = ys
        while y + 0.17 <= top + 1e-9:
            self.box(MCON, x, y, x + 0.17, y + 0.17)
            y += 0.4
        return ys - 0.06

    def mos(self, x0, dev):
        """One finger with its diffusion's left edge at x0; returns its right edge."""
        w, l = dev["w"], dev["l"]
        sd = max(0.36, round((0.555 - l / 2) * 200) / 200)
        x1 = x0 + 2 * sd + l
        implant = PSDM if dev["p"] else NSDM
        self.box(DIFF, x0, 0, x1, w)
        self.box(implant, x0 - GAP / 2, -0.2, x1 + GAP / 2, w + 0.2)
        g0, g1, xc = x0 + sd, x0 + sd + l, x0 + sd + l / 2
        self.box(POLY, g0, -0.15, g1, w + 0.2)
        self.box(POLY, xc - 0.185, w + 0.15, xc + 0.185, w + 0.62)
        self.box(NPC, xc - 0.185, w + 0.2, xc + 0.185, w + 0.57)
        self.box(LICON, xc - 0.085, w + 0.3, xc + 0.085, w + 0.47)
        self.box(LI, xc - 0.125, w + 0.22, xc + 0.125, w + 0.55)
        self.box(MCON, xc - 0.085, w + 0.3, xc + 0.085, w + 0.47)
        self.stripes.append((dev["g"], xc, w + 0.24))
        for x, net in ((x0 + 0.06, dev["s"]), (x1 - 0.23, dev["d"])):
            y = self.contacts(x, 0, w, 0.06)
            self.stripes.append((net, x + 0.085, y))
        return x1

    def tap(self, x0, net, p):
        """A tap column 0.41 wide (P+ in the substrate or a p-well, N+ in an n-well)."""
        self.box(TAP, x0, 0, x0 + 0.41, 2.0)
        self.box(PSDM if p else NSDM, x0 - GAP / 2, -0.2, x0 + 0.41 + GAP / 2, 2.2)
        y = self.contacts(x0 + 0.12, 0, 2.0, 0.12)
        self.stripes.append((net, x0 + 0.205, y))
        return x0 + 0.41

    def group(self, x, kind, body, names, devices):
        """Places one group from x (its outer left edge); returns its outer right edge."""
        if kind == "niso":
            ring = x                    # n-well ring's outer edge
            x = ring + 1.43 + 0.5       # hole's edge, then 0.5 to the first diffusion
        elif kind == "pwell":
            x += 0.4                    # n-well enclosure
        start, height = x, 2.0
        for k, name in enumerate(names):
            if k:
                x += GAP
            if name == "tap":
                x = self.tap(x, body, kind != "pwell")
            else:
                dev = devices[name]
                if dev["p"] != (kind == "pwell"):
                    raise SystemExit(f"{name}: drawn in a {kind} group")
                if dev["b"] != body and not (dev["b"] == dev["s"] == body):
                    raise SystemExit(f"{name}: body {dev['b']}, its group's {body}")
                x = self.mos(x, dev)
                height = max(height, dev["w"])
        if kind == "pwell":
            self.box(NWELL, start - 0.4, -0.4, x + 0.4, height + 0.4)
            return x + 0.4
        if kind == "niso":
            h0, h1, hy0, hy1 = start - 0.5, x + 0.5, -0.6, height + 0.9
            dnw = (h0 - 1.03, hy0 - 1.03, h1 + 1.03, hy1 + 1.03)
            self.box(DNWELL, *dnw)
            out = (dnw[0] - 0.4, dnw[1] - 0.4, dnw[2] + 0.4, dnw[3] + 0.4)
            for bx in ((out[0], out[1], h0, out[3]), (h1, out[1], out[2], out[3]),
                       (h0, out[1], h1, hy0), (h0, hy1, h1, out[3])):
                self.box(NWELL, *bx)
            self.tap(out[0] + 0.5, "VDDA", False)     # the ring's tap, in its left side
            return out[2]
        return x

    def resistor_unit(self, x0, y0, length, left, right):
        """A horizontal unit: body from x0 to x0 + length at y0..y0 + RW, a head at each end;
        returns the heads as (net, x of the head's outer end, y centre, side)."""
        x1 = x0 + length
        self.box(POLY, x0 - HEAD, y0, x1 + HEAD, y0 + RW)
        self.box(POLYRES, x0, y0, x1, y0 + RW)
        heads = []
        for xa, xb, net, side in ((x0 - HEAD, x0, left, "left"), (x1, x1 + HEAD, right, "right")):
            lo = xb - 2.02 if side == "left" else xa + 0.02
            self.box(LICON, lo, y0 + 0.25, lo + 2.0, y0 + 0.44)
            self.box(LI, xa if side == "left" else xa - 0.06, y0, xb + 0.06 if side == "left" else xb, y0 + RW)
            for k in range(6):
                xc = (xb - 0.035 - 0.17 - k * 0.36) if side == "left" else (xa + 0.035 + k * 0.36)
                self.box(MCON, xc, y0 + 0.26, xc + 0.17, y0 + 0.43)
            self.box(M1, xa if side == "left" else xa - 0.035, y0 + 0.05,
                     xb + 0.035 if side == "left" else xb, y0 + RW - 0.05)
            heads.append((net, xa if side == "left" else xb, y0 + RW / 2, side))
        return heads


def read_devices(path):
    """{name: device} of the subcircuit, and its port order."""
    ports, devices = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            sizes = {k: float(v) for k, v in re.findall(r"(\w+)=([\d.]+)", line)}
            model = next(w for w in words[1:] if w.startswith("sky130_fd_pr__"))
            nets = words[1:words.index(model)]
            dev = {"model": model, "nets": nets, **sizes}
            if "fet" in model:
                dev.update(d=nets[0], g=nets[1], s=nets[2], b=nets[3], p=model.startswith("sky130_fd_pr__pfet"))
            devices[words[0]] = dev
    if not ports or not devices:
        raise SystemExit(f"{path}: no subcircuit with devices")
    return ports, devices


def draw(schematic, out):
    ports, devices = read_devices(schematic)
    placed = [n for groups in (CORE, NMOS, PMOS, WELLS) for _, _, names in groups for n in names if n != "tap"]
    placed += ARRAY + ["XCC"]
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    if missing or extra or len(placed) != len(set(placed)):
        raise SystemExit(f"placement and schematic differ: not placed {missing}, unknown {extra}")

    d = Drawing()
    # the row
    x = 0.0
    previous = None
    for kind, body, names in CORE + NMOS + PMOS + WELLS:
        if previous is not None:
            x += {("nsub", "nsub"): 1.0, ("pwell", "pwell"): 1.3}.get((previous, kind), 1.0)
        x = d.group(x, kind, body, names, devices)
        previous = kind
    row_end = x
    w_max = max(dev.get("w", 0) for dev in devices.values() if "fet" in dev["model"])
    y_channel = w_max + 1.5

    # the resistor array above the channel; its nets' columns at each end
    units = {name: devices[name] for name in ARRAY}
    length = max(u["l"] for u in units.values())
    side_of = {}
    oriented = []
    for name in ARRAY:
        a, b = units[name]["nets"][:2]
        if side_of.get(a) == "right" or side_of.get(b) == "left":
            a, b = b, a
        for net, side in ((a, "left"), (b, "right")):
            if net != "VSS" and side_of.setdefault(net, side) != side:
                raise SystemExit(f"{name}: net {net} would have heads at both ends of the array")
        oriented.append((a, b, units[name]["l"]))
    nets = sorted({n for a, b, _ in oriented for n in (a, b)} - {"VSS"}) + ["VSS"]
    res_nets = set(nets)
    track_nets = sorted({s[0] for s in d.stripes} | {n for n in res_nets if n in ports or
                                                   any(s[0] == n for s in d.stripes)} | {"VSS", "OG"})
    # channel tracks: one per net, in order of first use along the row
    first_x = {}
    for net, xc, _ in d.stripes:
        first_x[net] = min(first_x.get(net, xc), xc)
    order = sorted(track_nets, key=lambda n: (first_x.get(n, 1e9), n))
    track_y = {net: y_channel + 0.3 + k * TRACK for k, net in enumerate(order)}
    channel_top = y_channel + 0.3 + len(order) * TRACK

    y_array = channel_top + 2.0
    x_array = 12.0          # the array's body starts here; its left columns stand before it
    heads = []
    for k, (a, b, l) in enumerate(oriented):
        heads += d.resistor_unit(x_array + (length - l) / 2, y_array + k * RPITCH, l, a, b)
    x_end = x_array + length
    ends = {"left": x_array - HEAD, "right": x_end + HEAD}
    array_nets = {"left": [], "right": []}
    for net, _, _, side in heads:
        if net not in array_nets[side]:
            array_nets[side].append(net)
    column_x = {}
    for side, sign in (("left", -1), ("right", 1)):
        for k, net in enumerate(array_nets[side]):
            column_x[(net, side)] = ends[side] + sign * (0.8 + k * COLUMN)
    for net, xh, yc, side in heads:
        xc = column_x[(net, side)]
        d.box(M1, xh, yc - 0.13, xc + (0.165 if side == "right" else -0.165), yc + 0.13)
        d.box(VIA1, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        d.box(M2, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        d.box(VIA2, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    for (net, side), xc in column_x.items():
        ys = [yc for n, _, yc, s in heads if n == net and s == side]
        y_low = min(ys)
        if net in track_y:
            y_low = track_y[net]
            d.columns.append((net, xc))
        d.box(M3, xc - 0.18, y_low - 0.18, xc + 0.18, max(ys) + 0.18)
        if net in track_y:
            d.box(VIA2, xc - 0.1, y_low - 0.1, xc + 0.1, y_low + 0.1)

    # the MIM capacitor beside the array: bottom plate (metal 3) on VSS, top plate (capm, via3,
    # metal 4) on OG; each drops to its track on metal 3
    cap = devices["XCC"]
    top_net, bottom_net = cap["nets"][:2]
    cx0 = column_x[max(((n, s) for (n, s) in column_x if s == "right"), key=lambda k: column_x[k])] + 3.0
    cy0 = y_array
    cw, cl = cap["w"], cap["l"]
    d.box(M3, cx0 - 0.14, cy0 - 0.14, cx0 + cw + 0.14, cy0 + cl + 0.14)
    d.box(CAPM, cx0, cy0, cx0 + cw, cy0 + cl)
    for i in range(int((cw - 0.28 - 0.2) / 0.6) + 1):
        for j in range(int((cl - 0.28 - 0.2) / 0.6) + 1):
            d.box(VIA3, cx0 + 0.3 + i * 0.6, cy0 + 0.3 + j * 0.6, cx0 + 0.5 + i * 0.6, cy0 + 0.5 + j * 0.6)
    d.box(M4, cx0 + 0.1, cy0 + 0.1, cx0 + cw - 0.1, cy0 + cl - 0.1)
    xb = cx0 + 0.5
    d.box(M3, xb - 0.25, track_y[bottom_net] - 0.18, xb + 0.25, cy0)
    d.box(VIA2, xb - 0.1, track_y[bottom_net] - 0.1, xb + 0.1, track_y[bottom_net] + 0.1)
    d.columns.append((bottom_net, xb))
    xt = cx0 + cw + 1.8
    d.box(M4, cx0 + cw - 1.0, cy0 + cl / 2 - 0.5, xt + 0.25, cy0 + cl / 2 + 0.5)
    d.box(VIA3, xt - 0.1, cy0 + cl / 2 - 0.1, xt + 0.1, cy0 + cl / 2 + 0.1)
    d.box(M3, xt - 0.25, track_y[top_net] - 0.18, xt + 0.25, cy0 + cl / 2 + 0.25)
    d.box(VIA2, xt - 0.1, track_y[top_net] - 0.1, xt + 0.1, track_y[top_net] + 0.1)
    d.columns.append((top_net, xt))
    x_right = max(row_end, xt + 1.0)
    y_top = max(y_array + len(oriented) * RPITCH, cy0 + cl) + 1.0

    # the channel: each net's metal-2 track spans its risers and drops; ports run to the left
    x_left = -3.0
    x0 = x_left - 1.5               # the ring's left side
    x1 = x_right + 1.5              # the ring's right side
    for net in order:
        y = track_y[net]
        xs = [xc for n, xc, _ in d.stripes if n == net] + [xc for n, xc in d.columns if n == net]
        if not xs:
            raise SystemExit(f"net {net} has a track and nothing on it")
        lo = x0 if net == "VSS" else x_left if net in ports else min(xs) - 0.3
        hi = x1 if net == "VSS" else max(xs) + 0.3
        d.box(M2, lo, y - 0.15, hi, y + 0.15)
        if net in ports and net != "VSS":
            d.label(net, x_left, y)
    for net, xc, yb in d.stripes:
        y = track_y[net]
        d.box(M1, xc - 0.13, yb, xc + 0.13, y + 0.16)
        d.box(VIA1, xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)
    missing = [p for p in ports if p not in track_y]
    if missing:
        raise SystemExit(f"ports with no track: {', '.join(missing)}")

    # P+ tap ring on VSS round the block, joined to the VSS track by metal 2 on both sides
    y0, y1 = -4.0, y_top + 1.0
    ring = 0.5
    for bx1, by1, bx2, by2 in ((x0, y0, x1, y0 + ring), (x0, y1 - ring, x1, y1),
                               (x0, y0, x0 + ring, y1), (x1 - ring, y0, x1, y1)):
        d.box(TAP, bx1, by1, bx2, by2)
        d.box(PSDM, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        d.box(LI, bx1, by1, bx2, by2)
        d.box(M1, bx1, by1, bx2, by2)
        horizontal = (bx2 - bx1) > (by2 - by1)
        span = (bx2 - bx1) if horizontal else (by2 - by1)
        skip = 0.0 if horizontal else 0.75
        for k in range(int((span - 0.5 - 2 * skip) / 0.5)):
            c = (bx1 if horizontal else by1 + skip) + 0.25 + k * 0.5
            if horizontal:
                d.box(LICON, c, by1 + 0.165, c + 0.17, by1 + 0.335)
                d.box(MCON, c, by1 + 0.165, c + 0.17, by1 + 0.335)
            else:
                d.box(LICON, bx1 + 0.165, c, bx1 + 0.335, c + 0.17)
                d.box(MCON, bx1 + 0.165, c, bx1 + 0.335, c + 0.17)
    for xr in (x0, x1 - ring):
        d.box(M2, xr, y0, xr + ring, y1)
        for k in range(int((y1 - y0 - 1.0) / 1.0)):
            yc = y0 + 0.5 + k * 1.0
            d.box(VIA1, xr + 0.175, yc, xr + 0.325, yc + 0.15)
    d.box(M2_PIN, x0, y0 + 1.0, x0 + ring, y0 + 1.6)
    d.top.shapes(d.layout.layer(*M2_LABEL)).insert(db.Text("VSS", db.Trans(db.Vector(um(x0 + ring / 2), um(y0 + 1.3)))))

    # implants and resistor marker over the array
    ya0, ya1 = y_array, y_array + (len(oriented) - 1) * RPITCH + RW
    d.box(RPM, x_array - HEAD - 0.2, ya0 - 0.29, x_end + HEAD + 0.2, ya1 + 0.29)
    d.box(NPC, x_array - HEAD - 0.095, ya0 - 0.095, x_end + HEAD + 0.095, ya1 + 0.095)
    d.box(PSDM, x_array - HEAD - 0.11, ya0 - 0.11, x_end + HEAD + 0.11, ya1 + 0.11)

    out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(out))
    return len(devices), (x1 - x0), (y1 - y0)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / f"{CELL}.gds"
    count, width, height = draw(ROOT / "cells" / f"{CELL}.spice", out)
    print(f"{CELL}: {count} devices, {width:.1f} x {height:.1f} um, written to {out}")


if __name__ == "__main__":
    main(sys.argv)
