#!/usr/bin/env python3
"""sw_amp_pw drawn: the p-well summing amplifier, from the kit's layers.

    $PYTHON_EXE layout/sw_amp_pw.py [OUT.gds]        (default build/gds/sw_amp_pw.gds)

Devices and sizes are those of cells/sw_amp_pw.spice, drawn as vertical fingers. The cell is a
stack of bands, each a few rows of fingers with a channel of metal-2 tracks above it (and below
it for the resistor arrays): every source, drain and gate strap of a row rises on its own
metal-1 stub to its net's track in the channel; a net met in more than one channel, and every
port, has a metal-3 trunk in a bus at the cell's edge, where the port is labelled.

The amplifier's high-impedance sensing nodes (the pair's gates INM and INP, the reverse limiter's
DS) and SENSE (the output fed back) are kept off the nodes that swing during a wake (G2, CZ, OUT,
X, LD, FS1/FS2, RT, TAIL, NDS): in each channel their tracks lie farthest from the band, so that
no other net's stub crosses them, each between VSS tracks with an empty slot either side; their
trunks stand between VSS trunks at a wider pitch, INM and INP in a short bus of their own at the
left edge beside the pair, with XCF (INM over SENSE) above it, DS and SENSE at the far end of the
right bus. DS, the tap of a compensated divider, runs between SENSE tracks and trunks (the
divider's top), so that its wiring splits in about the divider's own ratio. The reverse pair sits
at the right end of its band and XCDA/XCDB just above the DS divider. The pair's drain stripes (G2, D2) and the reverse pair's source stripes (RT) carry metal 1
only at their top, li along the finger, so that less metal runs beside the gates. Without this
the wiring coupled 64 fF INM-G2 and 70 fF INM-INP, and DS 26 fF to FS1 and 17 fF to CZ, which
made the p-well's wake 2.14 us on the extraction against 1.51 us on the schematic
(doc/notes/amp-pw-layout-sense-coupling.md).

Matching, as the architecture asks: the input pair XMI1/XMI2 as a 2 x 2 common centroid (two
rows, A B over B A, each with a dummy finger at both ends whose terminals are all on TAIL, so
that LVS drops it); the load mirror XML1/XML2 interdigitated A B B A twice; the limit mirror XMLD in
the middle of XMLIM1..4, the sink diode XMNDS in the middle of XMS1..12, and the BIAS and NB
mirrors one interdigitated array each; the divider units of each chain interleaved in one array
with a dummy unit (both ends on VSS, dropped by LVS likewise) at each end. The 0.35 um resistors
of 200 to 1000 um are chains of 100 um units (merged in series by LVS). The MIM capacitors but
XCF stand in a row of their own above the dividers, their plates dropping to their tracks on
metal 3.

Wells: every g5v0d10v5 nMOS sits in a p-well pocket (a hole in the n-well) inside one deep
n-well whose n-well is tied to VDDA; each pocket is ringed by a P+ tap on its body net (VNEG,
TAIL, FT, D2), each pMOS row by an N+ tap on its body. The pMOS with a body of their own (RT,
G2, VDDL) stand in n-well islands outside the deep n-well. The thick-oxide marker (HVI) covers
the deep n-well, its VSS guard ring and the islands whole; the 1.8 V detector and the poly
resistors lie outside it, on the substrate (VSS), ringed by P+ taps on VSS.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELL = "sw_amp_pw"
PORTS = "INP INM OUT SENSE BIAS REL_N VDDL VDDA VSS VNEG".split()

# layers (GDS layer, datatype)
DNWELL, NWELL, DIFF, TAP, POLY = (64, 18), (64, 20), (65, 20), (65, 44), (66, 20)
NSDM, PSDM, NPC, HVI, LVTN = (93, 44), (94, 20), (95, 20), (75, 20), (125, 44)
POLYRES, RPM = (66, 13), (86, 20)
LICON, LI, MCON, M1, VIA1, M2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, M3, VIA3, M4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
M3_LABEL, M3_PIN = (70, 5), (70, 16)

SD = 0.61           # source/drain stripe between gates (0.22 um from the contact to the gate)
RING = 0.41         # tap ring width
TRACK = 0.5         # metal-2 track pitch (0.32 wide)
TRUNK = 0.8         # metal-3 trunk pitch (0.4 wide)
SHIELD = 1.2        # trunk pitch among the sensing nodes and their VSS shields
# the amplifier's high-impedance sensing nodes: each track and trunk between VSS ones, far from the
# band it serves, so that no fast node (G2, CZ, OUT, X, LD, FS1/FS2, RT, TAIL, NDS) runs beside it
SENSITIVE = ["INM", "INP", "DS", "SENSE"]
LEFT = ["INP", "INM"]      # the input pair's gates: trunks at the left edge beside the pair (from the cell outwards)


def um(value):
    return int(round(value * 200)) * 5


class Canvas:
    """Boxes in micrometres into one cell, with an offset."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout, self.cell, self.dx, self.dy = layout, cell, dx, dy

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(x1 + self.dx), um(y1 + self.dy), um(x2 + self.dx), um(y2 + self.dy)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region.moved(um(self.dx), um(self.dy)))

    def label(self, net, x, y):
        self.box(M3_PIN, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.cell.shapes(self.layout.layer(*M3_LABEL)).insert(
            db.Text(net, db.Trans(db.Vector(um(x + self.dx), um(y + self.dy)))))


def rbox(x1, y1, x2, y2):
    return db.Region(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def contacts(c, x, y1, y2, cut, pitch, layer):
    """A column of square cuts of size cut centred on x, spread over y1..y2."""
    n = max(1, int((y2 - y1 - cut) / pitch) + 1)
    y0 = (y1 + y2) / 2 - ((n - 1) * pitch + cut) / 2
    for k in range(n):
        c.box(layer, x - cut / 2, y0 + k * pitch, x + cut / 2, y0 + k * pitch + cut)


# ---------------------------------------------------------------- transistor rows

class Seg:
    """One diffusion of fingers: stripes = [sd, gate, sd, gate, ..., sd] as net names; the
    stripes of the nets in short carry metal 1 only over their top micrometre (li below)."""

    def __init__(self, wf, l, stripes, native=False, short=()):
        self.wf, self.l, self.stripes, self.native, self.short = wf, l, stripes, native, short


def mirror(wf, l, src, gate, drains, dummy=None):
    """An interdigitated array: drains is the sequence of drain nets, each drain stripe between
    two fingers, sources shared; dummy (a net) adds a shorted finger at each end."""
    stripes = [src]
    for d in drains:
        stripes += [gate, d, gate, src]
    if dummy:
        stripes = [src, dummy] + stripes + [dummy, src]
    return Seg(wf, l, stripes)


def single(wf, l, d, g, s, nf=1):
    """nf fingers of one device, drains and sources alternating."""
    stripes = [s]
    for k in range(nf):
        stripes += [g, d if k % 2 == 0 else s]
    return Seg(wf, l, stripes)


def pair(ga, da, gb, db_):
    """One row of the input pair's 2 x 2 common centroid: half of A (4 fingers) beside half of
    B, the tail shared, a dummy finger with all its terminals on TAIL at each end."""
    return Seg(15, 1.5, ["TAIL", "TAIL"] + ["TAIL", ga, da, ga] * 2 + ["TAIL", gb, db_, gb] * 2 + ["TAIL", "TAIL", "TAIL"], short=("G2", "D2"))


def draw_row(c, x0, kind, body, segs, mv=True):
    """Fingers of one row from x0, diffusion bottom at y = 0, a tap ring round it.
    Returns (stubs [(x, y, net)], bbox of the ring (x1, y1, x2, y2))."""
    stubs = []
    top = max(s.wf for s in segs)
    x = x0 + 0.7 + RING
    diff_x1 = x
    implant = NSDM if kind == "n" else PSDM
    for seg in segs:
        wf, l = seg.wf, seg.l
        sd = max(SD, 0.9 - l)
        xs = x
        straps = []       # (net, x1, x2, contact x)
        for k, net in enumerate(seg.stripes):
            if k % 2 == 0:    # source/drain stripe
                xc = x + sd / 2
                contacts(c, xc, 0.12, wf - 0.12, 0.17, 0.34, LICON)
                ly1, ly2 = (0.045, wf - 0.045) if wf < 0.5 else (0.04, wf - 0.04)
                c.box(LI, xc - 0.165, ly1, xc + 0.165, ly2)
                if net in seg.short:
                    ly1 = ly2 - 1.0
                contacts(c, xc, ly1 + 0.03, ly2 - 0.03, 0.17, 0.36, MCON)
                c.box(M1, xc - 0.145, ly1, xc + 0.145, ly2)
                stubs.append((xc, ly1, net, 1, M1))
                x += sd
            else:             # gate
                c.box(POLY, x, -0.25, x + l, wf + 0.775)
                if straps and straps[-1][0] == net and abs(straps[-1][2] - (x - sd)) < 1e-6:
                    straps[-1][2] = x + l
                else:
                    straps.append([net, x, x + l])
                x += l
        for net, s1, s2 in straps:
            # contact at the gate nearest the strap's middle
            gates = [xs + sum((sd if k % 2 == 0 else l) for k in range(i)) for i in range(len(seg.stripes)) if i % 2 == 1]
            gates = [g for g in gates if s1 - 1e-6 <= g <= s2]
            g = gates[len(gates) // 2] + l / 2
            c.box(POLY, min(s1, g - 0.165), wf + 0.325, max(s2, g + 0.165), wf + 0.775)
            c.box(LICON, g - 0.085, wf + 0.465, g + 0.085, wf + 0.635)
            c.box(NPC, g - 0.185, wf + 0.365, g + 0.185, wf + 0.735)
            c.box(LI, g - 0.165, wf + 0.385, g + 0.165, wf + 0.715)
            c.box(MCON, g - 0.085, wf + 0.465, g + 0.085, wf + 0.635)
            c.box(M1, g - 0.145, wf + 0.405, g + 0.145, wf + 0.695)
            stubs.append((g, wf + 0.405, net, 1, M1))
        c.box(DIFF, xs, 0, x, wf)
        if seg.native:
            c.box(LVTN, xs - 0.3, -0.4, x + 0.3, wf + 0.3)
        x += 1.0
    diff_x2 = x - 1.0
    c.box(implant, diff_x1 - 0.125, -0.125, diff_x2 + 0.125, top + 0.125)
    rx1, rx2 = diff_x1 - 0.7 - RING, diff_x2 + 0.7 + RING
    ry1, ry2 = -0.7 - RING, top + 1.2 + RING
    ring(c, rx1, ry1, rx2, ry2, PSDM if kind == "n" else NSDM)
    stubs.append((rx1 + RING / 2, ry2 - 0.3, body, 1, M1))
    return stubs, (rx1, ry1, rx2, ry2)


def ring(c, rx1, ry1, rx2, ry2, implant):
    """A tap ring: tap and li all round, metal 1 and its contacts on the two sides only, so that
    stubs cross the top and bottom on metal 1."""
    for bx1, by1, bx2, by2 in ((rx1, ry1, rx2, ry1 + RING), (rx1, ry2 - RING, rx2, ry2),
                               (rx1, ry1, rx1 + RING, ry2), (rx2 - RING, ry1, rx2, ry2)):
        c.box(TAP, bx1, by1, bx2, by2)
        c.box(LI, bx1, by1, bx2, by2)
        c.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
    for xc in (rx1 + RING / 2, rx2 - RING / 2):
        contacts(c, xc, ry1 + 0.12, ry2 - 0.12, 0.17, 0.34, LICON)
        contacts(c, xc, ry1 + 0.06, ry2 - 0.06, 0.17, 0.36, MCON)
        c.box(M1, xc - 0.145, ry1, xc + 0.145, ry2)
    contacts_h(c, rx1 + RING + 0.3, rx2 - RING - 0.3, ry1 + RING / 2)
    contacts_h(c, rx1 + RING + 0.3, rx2 - RING - 0.3, ry2 - RING / 2)


def contacts_h(c, x1, x2, y):
    n = max(1, int((x2 - x1 - 0.17) / 0.34) + 1)
    x0 = (x1 + x2) / 2 - ((n - 1) * 0.34 + 0.17) / 2
    for k in range(n):
        c.box(LICON, x0 + k * 0.34, y - 0.085, x0 + k * 0.34 + 0.17, y + 0.085)


# ---------------------------------------------------------------- bands

class Band:
    """Rows side by side. Each row: (kind, body, segs, well) with well one of
    'pocket' (p-well hole in the deep n-well), 'dnw_n' (pMOS in the deep n-well's n-well),
    'island' (pMOS in an n-well of its own), 'sub' (nMOS on the substrate), 'lv_n' (1.8 V pMOS
    n-well). Drawn at local y = 0."""

    def __init__(self, name, rows, gap=3.0, before=0.0):
        self.name, self.rows, self.gap, self.before = name, rows, gap, before


def draw_resistors(c, x0, units):
    """res_high_po units side by side from x0, each a vertical poly stripe centred on y = 0 with
    a 0.19 x 2.0 um contact slot in each head (as in sw_net_pw), a P+ tap ring on VSS round the
    array. units: [(top net, bottom net, l, w)]. Top heads rise to the channel above, bottom
    heads drop to the channel below."""
    stubs = []
    length = max(u[2] for u in units)
    head = 2.1
    x = x0 + RING + 1.5 + 0.29
    first = x
    for top_net, bottom_net, l, w in units:
        xc = x + w / 2
        c.box(POLY, x, -l / 2 - head, x + w, l / 2 + head)
        c.box(POLYRES, x, -l / 2, x + w, l / 2)
        for sign, net in ((1, top_net), (-1, bottom_net)):
            ya, yb = sorted((sign * l / 2, sign * (l / 2 + head)))
            lo = ya + 0.02 if sign > 0 else yb - 2.02
            c.box(LICON, xc - 0.095, lo, xc + 0.095, lo + 2.0)
            c.box(LI, x, ya - 0.06 if sign > 0 else ya, x + w, yb if sign > 0 else yb + 0.06)
            for row in range(6):
                yr = (ya + 0.035 + row * 0.36) if sign > 0 else (yb - 0.035 - 0.17 - row * 0.36)
                c.box(MCON, xc - 0.085, yr, xc + 0.085, yr + 0.17)
            c.box(M1, xc - 0.145, ya - 0.035 if sign > 0 else ya, xc + 0.145, yb if sign > 0 else yb + 0.035)
            stubs.append((xc, yb - 0.3 if sign > 0 else ya + 0.3, net, sign, M1))
        last = x + w
        x += w + 1.0
    c.box(RPM, first - 0.29, -length / 2 - 2.3, last + 0.29, length / 2 + 2.3)
    c.box(NPC, first - 0.095, -length / 2 - 2.195, last + 0.095, length / 2 + 2.195)
    c.box(PSDM, first - 0.11, -length / 2 - 2.21, last + 0.11, length / 2 + 2.21)
    rx1, rx2 = x0, last + 0.29 + 1.5 + RING
    ry1, ry2 = -length / 2 - 2.3 - 1.5 - RING, length / 2 + 2.3 + 1.5 + RING
    ring(c, rx1, ry1, rx2, ry2, PSDM)
    stubs.append((rx1 + RING / 2, ry2 - 0.3, "VSS", 1, M1))
    return stubs, (rx1, ry1, rx2, ry2)


def mim(c, x, y, w, l):
    """One cap_mim_m3_1 with its capm at (x, y): metal-3 bottom plate 0.5 um round the capm, the
    top plate's via3 array under a metal-4 plate."""
    c.box(CAPM, x, y, x + w, y + l)
    c.box(M3, x - 0.5, y - 0.5, x + w + 0.5, y + l + 0.5)
    c.box(M4, x, y, x + w, y + l)
    n = int((w - 1.0 - 0.2) / 0.6) + 1
    m = int((l - 1.0 - 0.2) / 0.6) + 1
    for i in range(n):
        for j in range(m):
            vx, vy = x + 0.5 + i * 0.6, y + 0.5 + j * 0.6
            c.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)


def draw_caps(c, x0, caps):
    """cap_mim_m3_1 side by side from x0, bottoms at y = 0, the top plate's metal 4 leaving on the
    right to a metal-3 pad 1.3 um clear of the bottom plate. Both plates drop to the channel below.
    caps: [(top net, bottom net, w, l)]."""
    stubs = []
    x = x0
    for top_net, bottom_net, w, l in caps:
        mim(c, x, 0, w, l)
        c.box(M4, x + w - 1.0, 0.1, x + w + 2.4, 0.7)
        c.box(M3, x + w + 1.8, 0.1, x + w + 2.4, 0.7)
        c.box(VIA3, x + w + 2.0, 0.3, x + w + 2.2, 0.5)
        stubs.append((x - 0.2, -0.3, bottom_net, -1, M3))
        stubs.append((x + w + 2.1, 0.3, top_net, -1, M3))
        x += w + 5.0
    return stubs, (x0 - 0.5, -0.5, x - 5.0 + 2.4, max(cap[3] for cap in caps) + 0.5)


def draw_band(c, band, x0=0.0):
    stubs, boxes = [], []
    x = x0
    for row in band.rows:
        if row[0] == "res":
            s, bb = draw_resistors(c, x, row[1])
            well = "sub"
        elif row[0] == "cap":
            s, bb = draw_caps(c, x, row[1])
            well = "none"
        else:
            kind, body, segs, well = row
            s, bb = draw_row(c, x, kind, body, segs)
        stubs += s
        boxes.append((well, bb))
        x = bb[2] + band.gap
    return stubs, boxes


# ---------------------------------------------------------------- the cell

def track_order(nets):
    """The tracks of a channel from its band outwards: the other nets alphabetically, then each
    sensing node between VSS tracks, so that no other net's stub crosses or runs beside it."""
    plain = sorted(n for n in nets if n not in SENSITIVE)
    sens = [n for n in SENSITIVE if n in nets]
    if not sens:
        return plain
    order = [n for n in plain if n != "VSS"] + ["VSS"]
    for n in sens:
        if n == "DS":
            # DS between SENSE tracks: its wiring adds to the divider's top (XCDA) in about the
            # divider's own ratio instead of all to its bottom (XCDB)
            order += [None, "SENSE", "DS", "SENSE", None, "VSS"]
        elif not (n == "SENSE" and "DS" in sens):
            order += [None, n, None, "VSS"]      # an empty slot each side
    return order


def resistors():
    """{name: (a, b, w, l)} of the schematic's res_high_po."""
    found = {}
    for line in (ROOT / "cells" / f"{CELL}.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[4] == "sky130_fd_pr__res_high_po":
            size = dict(re.findall(r"(\w+)=([\d.]+)", line))
            found[words[0]] = (words[1], words[2], float(size["w"]), float(size["l"]))
    return found


def chain(names, parts=1):
    """Units of a chain in chain order, each resistor cut in parts equal series units (the
    joints are nets of the layout only), oriented alternately so that every joint has its two
    heads on one side: [(chain position, (top, bottom, l, w))]."""
    res, units = resistors(), []
    for name in names:
        a, b, w, l = res[name]
        nets = [a] + [f"{name[1:]}_{k}" for k in range(1, parts)] + [b]
        for k in range(parts):
            units.append((nets[k], nets[k + 1], l / parts, w))
    return [(a, b, l, w) if k % 2 == 0 else (b, a, l, w) for k, (a, b, l, w) in enumerate(units)]


def interleave(*chains):
    """The units of several chains spread through one array in proportion (Bresenham), longest
    chain first, a dummy unit (both heads on VSS) at each end."""
    chains = sorted(chains, key=len, reverse=True)
    total = sum(len(ch) for ch in chains)
    placed, taken = [], [0] * len(chains)
    for k in range(total):
        # the chain furthest behind its share goes next
        i = min(range(len(chains)), key=lambda j: (taken[j] + 1) / len(chains[j]) if taken[j] < len(chains[j]) else 9)
        placed.append(chains[i][taken[i]])
        taken[i] += 1
    dummy = ("VSS", "VSS", placed[0][2], placed[0][3])
    return [dummy] + placed + [dummy]


def bands():
    """The sections, bottom to top: four bands in the deep n-well, the n-well islands and the
    1.8 V detector, the resistor arrays, the capacitors."""
    pocket, dnw, island = "pocket", "dnw_n", "island"
    # bias: NB mirror (nMOS, VNEG), BIAS mirror and load mirror (pMOS, VDDA)
    nb_mirror = ("n", "VNEG", [mirror(10, 2, "VNEG", "NB", ["TAIL", "FT", "TAIL", "FT", "NB", "FT", "TAIL", "FT", "TAIL"])], pocket)
    bias_mirror = ("p", "VDDA", [mirror(5, 2, "VDDA", "BIAS", ["OUT", "OUT", "RT", "NB", "BIAS", "LD", "BIAS", "RT", "OUT", "OUT"])], dnw)
    load_mirror = ("p", "VDDA", [mirror(10, 4, "VDDA", "D2", ["D2", "G2", "G2", "D2"] * 2)], dnw)
    # the input pair's 2 x 2 common centroid: two rows one above the other at the same x (TAIL)
    pair_a = ("n", "TAIL", [pair("INP", "G2", "INM", "D2")], pocket)
    pair_b = ("n", "TAIL", [pair("INM", "D2", "INP", "G2")], pocket)
    # output stage: limit mirror and driver (pMOS), sink mirror (nMOS)
    limit_mirror = ("p", "VDDA", [mirror(12, 1, "VDDA", "LD", ["X"] * 10 + ["LD"] + ["X"] * 10)], dnw)
    driver = ("p", "VDDA", [single(20, 1, "OUT", "G2", "X", nf=10)], dnw)
    sink_mirror = ("n", "VNEG", [mirror(10, 1, "VNEG", "NDS", ["OUT"] * 6 + ["NDS"] + ["OUT"] * 6)], pocket)
    # forward limiter pair (FT), the G2-D2 switch's nMOS (D2), switches and clamp B
    forward_pair = ("n", "FT", [single(20, 2, "VDDA", "SENSE", "FS1", nf=4), single(20, 2, "LD", "VREFF", "FS2", nf=4)], pocket)
    g2_switch = ("n", "D2", [Seg(4, 0.5, ["G2", "CGA", "D2"])], pocket)
    switches_p = ("p", "VDDA", [Seg(10, 0.5, ["G2", "RG", "D2"]),
                                Seg(2, 0.5, ["RG", "REL_N", "OKS"]), Seg(4, 0.5, ["OKS", "NG", "VDDA"]),
                                Seg(2, 0.5, ["AG", "NG", "VDDA"]), Seg(4, 0.5, ["BIAS", "AG", "VDDA", "AG", "LD"]),
                                Seg(4, 0.5, ["CGA", "RG", "VDDA"])], dnw)
    switches_n = ("n", "VNEG", [Seg(0.42, 4, ["RG", "NG", "VNEG", "REL_N", "RG"]), Seg(0.42, 4, ["AG", "NG", "VNEG"]),
                                Seg(4, 0.5, ["CG", "RG", "VNEG", "RG", "CGA"]), single(12.5, 0.5, "OUT", "CGA", "VSS", nf=4)], pocket)
    # the native clamp in a pocket of its own (body VNEG)
    natives = ("n", "VNEG", [Seg(10, 0.9, single(10, 0.9, "OUT", "CG", "VSS", nf=12).stripes, native=True)], pocket)
    # pMOS with bodies of their own: the reverse pair (RT), the G2 ceiling (G2), the clamp-gate pull-up (VDDL)
    reverse_pair = ("p", "RT", [Seg(10, 2, ["RT", "DS", "VNEG", "DS", "RT", "DS", "VNEG", "DS", "RT", "DS", "VNEG", "DS",
                                            "RT", "VSS", "NDS", "VSS", "RT", "DS", "VNEG", "DS", "RT", "DS", "VNEG", "DS", "RT"], short=("RT",))], island)
    ceiling = ("p", "G2", [Seg(4, 1, ["G2", "D2", "VNEG"])], island)
    cg_pull_up = ("p", "VDDL", [Seg(10, 0.5, ["CG", "RG", "VDDL"])], island)
    # VDDA-good detector, 1.8 V: nMOS on the substrate, pMOS (lvt: LVTN) in a VDDL n-well
    detector_n = ("n", "VSS", [mirror(1, 2, "VSS", "NQ", ["DT", "NQ", "DT", "OKR", "DT"]),
                               Seg(2, 1, ["DO", "VA", "DT", "RA14", "DG", "RA14", "DT", "VA", "DO"]),
                               Seg(0.5, 0.15, ["NG", "OKR", "VSS"])], "sub")
    detector_p = ("p", "VDDL", [Seg(2, 1, ["DG", "DG", "VDDL", "DG", "DO", "DG", "VDDL", "DG", "DG"], native=True),
                                Seg(2, 1, ["OKR", "DO", "VDDL", "DO", "OKR"], native=True),
                                Seg(1, 0.15, ["NG", "OKR", "VDDL"])], "lv_n")
    # dividers: VREFF (29 over 11), DS (7 over 17.63), VA (3 over 4), each interleaved, dummies at the ends;
    # the pair degeneration RFS1/RFS2 interleaved, the nulling resistor between dummies
    div_vreff = ("res", interleave(chain([f"XRA{k}" for k in range(1, 30)]), chain([f"XRB{k}" for k in range(1, 12)])))
    div_ds = ("res", interleave(chain([f"XRD{k}" for k in range(1, 8)]), chain([f"XRE{k}" for k in range(1, 18)]))[:-1]
              + [chain(["XRE17", "XRE19"])[1], ("VSS", "VSS", 63.0, 1.0)])
    div_va = ("res", interleave(chain([f"XRV{k}" for k in range(1, 8)], 2)))     # 150 um units as two of 75
    degeneration = ("res", interleave(chain(["XRFS1"]), chain(["XRFS2"])))
    nulling = ("res", interleave(chain(["XRZ"])))
    # the long 0.35 um resistors, in 100 um units
    res_long = ("res", interleave(chain(["XRTP"], 10), chain(["XRR"], 10), chain(["XRAG"], 10), chain(["XRQ"], 4), chain(["XRCG"], 2)))
    # XCF (INM over SENSE) stands apart, beside the input pair's trunks (see draw)
    caps = ("cap", [("VDDL", "CG", 22, 22), ("CZ", "OUT", 43, 43), ("SENSE", "DS", 34, 34), ("DS", "VSS", 13, 13)])
    return [
        Band("bias", [nb_mirror, sink_mirror, natives]),
        Band("pair_a", [pair_a, limit_mirror, switches_p]),
        Band("pair_b", [pair_b, driver, forward_pair, g2_switch, switches_n]),
        Band("mirrors_p", [bias_mirror, load_mirror]),
        Band("islands", [detector_p, detector_n, ceiling, cg_pull_up, reverse_pair], before=5.0),
        Band("dividers", [div_vreff, div_ds], before=3.0),
        Band("caps", [caps], before=2.0),
        Band("long", [div_va, degeneration, nulling, res_long], before=3.0),
    ]


def draw(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    c = Canvas(layout, top)

    y = 0.0
    channels = []         # ([(net, y of a track)] from the band outwards, [(x, y_from, net, layer)])
    dnw_boxes = []        # ring boxes by well kind, absolute
    x_right = 0.0
    for band in bands():
        y += band.before
        sub = layout.create_cell(band.name)
        stubs, boxes = draw_band(Canvas(layout, sub), band)
        low = min(b[1] for _, b in boxes)
        high = max(b[3] for _, b in boxes)
        down = track_order({net for _, _, net, d, _ in stubs if d < 0})
        if down:
            # the band is above: its nearest track is the top one
            channels.append(([(net, y + 0.6 + (len(down) - 1 - k) * TRACK) for k, net in enumerate(down)],
                             [(x, yy, net, layer) for x, yy, net, d, layer in stubs if d < 0]))
            y += 0.6 + len(down) * TRACK + 0.6
        dy = y - low
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(0, um(dy)))))
        if down:
            channels[-1] = (channels[-1][0], [(x, yy + dy, net, layer) for x, yy, net, layer in channels[-1][1]])
        up = [(x, yy + dy, net, layer) for x, yy, net, d, layer in stubs if d > 0]
        dnw_boxes += [(well, (b[0], b[1] + dy, b[2], b[3] + dy)) for well, b in boxes]
        x_right = max([x_right] + [b[2] for _, b in boxes])
        chan_y = high + dy + 1.0
        nets = track_order({net for _, _, net, _ in up})
        channels.append(([(net, chan_y + k * TRACK) for k, net in enumerate(nets)], up))
        y = chan_y + len(nets) * TRACK + 1.0

    # wells: one deep n-well round every row of the deep n-well, pockets as holes in its n-well
    inner = [b for well, b in dnw_boxes if well in ("pocket", "dnw_n")]
    if inner:
        dx1 = min(b[0] for b in inner) - 2.0
        dy1 = min(b[1] for b in inner) - 2.0
        dx2 = max(b[2] for b in inner) + 2.0
        dy2 = max(b[3] for b in inner) + 2.0
        c.box(DNWELL, dx1, dy1, dx2, dy2)
        nwell = rbox(dx1 - 0.4, dy1 - 0.4, dx2 + 0.4, dy2 + 0.4)
        for well, b in dnw_boxes:
            if well == "pocket":
                nwell -= rbox(b[0] - 0.6, b[1] - 0.6, b[2] + 0.6, b[3] + 0.6)
        c.region(NWELL, nwell)
        # a P+ guard ring on VSS round the deep n-well, joined to the VSS tracks that cross it
        guard = (dx1 - 2.3 - RING, dy1 - 2.3 - RING, dx2 + 2.3 + RING, dy2 + 2.3 + RING)
        ring(c, *guard, PSDM)
        c.box(HVI, guard[0] - 0.6, guard[1] - 0.6, guard[2] + 0.6, guard[3] + 0.6)
        x_right = max(x_right, guard[2])
    else:
        guard = None
    for well, b in dnw_boxes:
        if well in ("island", "lv_n"):
            c.box(NWELL, b[0] - 0.4, b[1] - 0.4, b[2] + 0.4, b[3] + 0.4)
        if well == "island":
            c.box(HVI, b[0] - 1.0, b[1] - 1.0, b[2] + 1.0, b[3] + 1.0)

    # channels: stubs up to their tracks; nets in more than one channel or ports go to metal-3 trunks:
    # the input pair's gates in a bus at the left edge, beside the pair, the others in the bus at the
    # right edge; each sensing node's trunk between VSS ones (all VSS trunks are joined by every VSS track)
    count = {}
    for tracks, _ in channels:
        for net in {n for n, _ in tracks if n}:
            count[net] = count.get(net, 0) + 1
    trunk_nets = sorted(net for net in count if count[net] > 1 or net in PORTS)
    columns, x = [], x_right + 3.0
    for net in [n for n in trunk_nets if n not in SENSITIVE and n != "VSS"]:
        columns.append((net, x))
        x += TRUNK
    x += SHIELD - TRUNK
    # DS between SENSE trunks at the plain pitch (the divider's top again), VSS outside them
    for net, pitch in (("VSS", SHIELD), ("SENSE", TRUNK), ("DS", TRUNK), ("SENSE", SHIELD), ("VSS", SHIELD)):
        columns.append((net, x))
        x += pitch
    # XCF (7 x 7) over the left bus, its bottom plate 0.5 um short of the rows (x = 0) and above the
    # channel that holds INM and SENSE: the plate (SENSE) on a tab at its left end down to the SENSE
    # track there, the top plate (INM) on metal 4 down to the INM trunk's end. The bus beneath it,
    # 1.25 um clear of the tab (capm.2b: 1.2 um from a bottom plate to other metal 3)
    wf = lf = 7.0
    xp = -0.5 - (wf + 1.0)
    x = xp + 0.6 + 1.25 + 0.2
    for net in reversed(["VSS"] + sum(([n, "VSS"] for n in LEFT), [])):
        columns.append((net, x))
        x += SHIELD
    trunk_x = {}
    for net, xc in columns:
        trunk_x.setdefault(net, []).append(xc)
    vss_left = [xc for net, xc in columns if net == "VSS" and xc < 0]
    for tracks, stubs in channels:
        found = dict((n, yt) for n, yt in tracks if n and n != "VSS")
        if "INM" in found and "SENSE" in found:
            y_sense, y_end = found["SENSE"], max(yt for n, yt in tracks if n == "VSS")
            stubs.append((xp + 0.3, y_sense, "SENSE", None))
    # the bottom plate 1.3 um above the bus's ends, the capm 1.8 um (capm.11: 1.34 um to other metal 3)
    xf, yf = xp + 0.5, y_end + 0.2 + 1.3 + 0.5
    mim(c, xf, yf, wf, lf)
    c.box(M3, xp, y_sense - 0.3, xp + 0.6, yf)
    c.box(VIA2, xp + 0.2, y_sense - 0.1, xp + 0.4, y_sense + 0.1)
    x_inm = trunk_x["INM"][0]
    c.box(M4, x_inm - 0.3, y_end - 0.3, x_inm + 0.3, yf + 1.0)
    c.box(VIA3, x_inm - 0.1, y_end - 0.1, x_inm + 0.1, y_end + 0.1)
    trunk_y = {"INM": (y_end, y_end)}

    xg = guard[2] - RING / 2 if guard else None
    for tracks, stubs in channels:
        nets = {n for n, _ in tracks if n}
        shielded = [x for x, _, n, layer in stubs if (n in SENSITIVE or n == "VSS") and layer]
        first = {}
        for net, yt in tracks:
            if net is None:
                continue
            first.setdefault(net, yt)
            xs = [x for x, _, n, _ in stubs if n == net] if first[net] == yt else []
            if net == "SENSE" and "DS" in nets:
                xs = [x for x, _, n, layer in stubs if n in ("DS", "SENSE") and layer]
            if net == "VSS" and nets & set(SENSITIVE):
                xs = shielded + [min(shielded) - 0.3] + (vss_left if nets & set(LEFT) else [])
            if net in trunk_x:
                xs += [xc for xc in trunk_x[net] if net != "VSS" or xc > 0 or nets & set(LEFT)]
                for xc in trunk_x[net]:
                    if min(xs) <= xc <= max(xs):
                        c.box(VIA2, xc - 0.1, yt - 0.1, xc + 0.1, yt + 0.1)
                for side in [net] + ([(net, "left")] if net == "VSS" and nets & set(LEFT) else []):
                    lo, hi = trunk_y.get(side, (yt, yt))
                    trunk_y[side] = (min(lo, yt), max(hi, yt))
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            c.box(M2, x1, yt - 0.16, x2, yt + 0.16)
            if net == "VSS" and guard and x1 < xg < x2 and guard[1] < yt < guard[3]:
                c.box(VIA1, xg - 0.075, yt - 0.075, xg + 0.075, yt + 0.075)
        for x, y0, net, layer in stubs:
            yt = first[net]
            if layer == M1:
                c.box(M1, x - 0.145, y0, x + 0.145, yt + (0.16 if yt > y0 else -0.16))
                c.box(VIA1, x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
            elif layer == M3:
                c.box(M3, x - 0.2, y0, x + 0.2, yt - 0.2)
                c.box(VIA2, x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
    for net, xs in trunk_x.items():
        for xc in xs:
            lo, hi = trunk_y[(net, "left")] if net == "VSS" and xc < 0 else trunk_y[net]
            c.box(M3, xc - 0.2, lo - 0.2, xc + 0.2, hi + 0.2)
        if net in PORTS:
            c.label(net, xs[-1] if net != "VSS" else max(xs), trunk_y[net][1])

    top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / f"{CELL}.gds"
    draw(out)
    print(f"{CELL}: written to {out}")


if __name__ == "__main__":
    main(sys.argv)
