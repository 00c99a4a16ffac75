"""Squarer gain: the design equation of cells/sw_square_n.spice and cells/sw_square_p.spice.

Both cells are one circuit (they differ only in their output turn-round):

    Ix   = (INP - INM) / RX                  two folded flipped voltage followers joined by RX
    J    = +-2 Ix                            shunt copies 1:1, into the two core halves
    I1A + I1B = 2 IN + J^2 / (8 IN)          translinear loop VGS1 + VGS2 = 2 VGS(IN), per half
    IOUT = K * (I1A + I1B - 2 IN)            2 IN taken by two copies of M3; output mirror K
    IN   = k * VDDL / RN                     divider tap k*VDDL forced across RN

so that

    IOUT = G * Ix^2,   G = K * (2)^2 / (8 * IN) = K * RN / (2 * k * VDDL)

G depends on the resistor RN and on VDDL only (R4 of the design review). In the channel
RF * IOUT = A2 * x^2 with A2 = RF * G / RX^2 = K * RF * RN / (2 * k * VDDL * RX^2): a ratio of
res_high_po units over VDDL. The fit chooses RX = sqrt(RF * G / A2).

RN and the divider (DIV_TOP units from VDDL to the tap, DIV_BOT units from the tap to VSS)
are units of the networks' resistor (res_high_po w = 0.69 um, l = 200 um) and sit in the
network cells sw_net_pw / sw_net_nw, which model/fit.py writes from the counts here, so that
RN, RF and RX are drawn in one interdigitated array. gain() takes the unit's value in ohms;
the fit passes the value it measured at its own process and temperature.

IN is about 0.3 uA (N_RN = 12) and K = 1/4: with the fit's RX = sqrt(RF*G/A2),
J/(4*IN) = x/(2*RX*IN) reaches 0.78 at the p-well's forward range edge (x = 0.087 V) and
0.93 at that edge plus 20 %, below the quad's limit of 1 (L5). There the pedestal 2*IN is
1.6 times the term J^2/(8*IN) (6.6 times in the first cut: N_RN = 4, K = 1/3, 0.39).
"""

import math

# The counts of the cells (cells/sw_square_n.spice, cells/sw_square_p.spice) and of the
# squarer's part of the networks (cells/sw_net_pw.spice, cells/sw_net_nw.spice)
K_OUT = 1.0 / 4.0       # output mirror: four diode units, one output unit
SHUNT_COPY = 1.0        # shunt copies into the core: 1:1, so J = 2 * SHUNT_COPY * Ix
DIV_TOP = 6             # divider units VDDL-TAP
DIV_BOT = 2             # divider units TAP-VSS
N_RN = 12               # RN in units

# res_high_po w = 0.69 um, l = 200 um at tt, 125 C (the fit's point), ngspice op of one unit
# with 1 V across it: 100518 ohm (94721 ohm at tt, 27 C).
R_UNIT_TT125 = 100518.0

KINDS = ("n", "p")


class SquarerError(ValueError):
    """A request the design equation cannot answer."""


def divider_ratio() -> float:
    """k: the fraction of VDDL forced across RN."""
    return DIV_BOT / (DIV_TOP + DIV_BOT)


def in_current(vddl: float = 1.4, r_unit: float = R_UNIT_TT125) -> float:
    """IN = k * VDDL / RN, in A."""
    _check(vddl, r_unit)
    return divider_ratio() * vddl / (N_RN * r_unit)


def gain(kind: str, vddl: float = 1.4, r_unit: float = R_UNIT_TT125) -> float:
    """G in 1/A: IOUT = G * Ix^2 with Ix = (INP - INM)/RX.

    G = K * (2 * SHUNT_COPY)^2 / (8 * IN) = K * SHUNT_COPY^2 * RN / (2 * k * VDDL)."""
    if kind not in KINDS:
        raise SquarerError(f"kind {kind!r}: the squarers are 'n' (p-well) and 'p' (n-well)")
    _check(vddl, r_unit)
    j_per_ix = 2.0 * SHUNT_COPY
    return K_OUT * j_per_ix ** 2 / (8.0 * in_current(vddl, r_unit))


def drive(x: float, rx: float, vddl: float = 1.4, r_unit: float = R_UNIT_TT125) -> float:
    """J/(4*IN) for an input difference x (V) across RX (ohm): x/(2*RX*IN). The quad's
    law holds up to 1, where one of its halves turns off; the pedestal 2*IN over the term
    J^2/(8*IN) is 1/drive^2."""
    if not (math.isfinite(rx) and rx > 0):
        raise SquarerError(f"RX = {rx}: not a positive resistance")
    if not math.isfinite(x):
        raise SquarerError(f"x = {x}: not a number")
    return 2.0 * SHUNT_COPY * abs(x) / rx / (4.0 * in_current(vddl, r_unit))


def isq(kind: str, x: float, rx: float, vddl: float = 1.4, r_unit: float = R_UNIT_TT125) -> float:
    """IOUT in A for an input difference x (V) across RX (ohm): G * (x / RX)^2."""
    if not (math.isfinite(rx) and rx > 0):
        raise SquarerError(f"RX = {rx}: not a positive resistance")
    if not math.isfinite(x):
        raise SquarerError(f"x = {x}: not a number")
    return gain(kind, vddl, r_unit) * (x / rx) ** 2


def _check(vddl: float, r_unit: float) -> None:
    if not (isinstance(vddl, (int, float)) and math.isfinite(vddl) and vddl > 0):
        raise SquarerError(f"VDDL = {vddl!r}: must be a positive voltage")
    if not (isinstance(r_unit, (int, float)) and math.isfinite(r_unit) and r_unit > 0):
        raise SquarerError(f"unit resistance {r_unit!r}: must be positive")
