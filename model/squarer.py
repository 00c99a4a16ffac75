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

RN is written in the cell as N_RN units of the networks' resistor unit (res_high_po
w = 0.69 um, l = 200 um). gain() takes the unit's value in ohms; the fit passes the value it
measured at its own process and temperature, so that RN, RF and RX are counted in one unit.
"""

import math

# The cells' own counts (cells/sw_square_n.spice, cells/sw_square_p.spice)
K_OUT = 1.0 / 3.0       # output mirror: three diode units, one output unit
SHUNT_COPY = 1.0        # shunt copies into the core: 1:1, so J = 2 * SHUNT_COPY * Ix
DIV_TOP = 6             # divider units VDDL-TAP
DIV_BOT = 2             # divider units TAP-VSS
N_RN = 4                # RN in units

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
