"""The rows' target: the body-effect law clipped to the output ranges.

This is what benches/common/equation.spice computes in the decks (nodes TGN, TGP), written
out once in Python so that a test can hold the deck to it:

    VPW target = 0.4 V                         if x > A1n / (2*A2n)  (beyond the vertex)
               = clip(A1n*x - A2n*x^2, -0.5, 0.4) otherwise
    VNW target = 1.0 V                         if y > A1p / (2*A2p)
               = clip(VDDL - (A1p*y - A2p*y^2), 1.0, 1.55) otherwise

Beyond its vertex (a forward bias of 2*phiF) the law has no meaning: there it asks for more
forward bias than any range gives, so the target is the forward edge.
"""

PWELL_RANGE = (-0.5, 0.4)
NWELL_RANGE = (1.0, 1.55)


def target(kind: str, shift: float, a1: float, a2: float, vddl: float = 1.4) -> float:
    """The clipped target of the p-well (kind 'n', shift x) or the n-well (kind 'p', shift y)."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if not (a1 > 0 and a2 > 0):
        raise ValueError(f"A1 and A2 must be positive (A1 {a1!r}, A2 {a2!r})")
    bias = a1 * shift - a2 * shift * shift
    if kind == "n":
        low, high = PWELL_RANGE
        return high if shift > a1 / (2 * a2) else min(max(bias, low), high)
    low, high = NWELL_RANGE
    return low if shift > a1 / (2 * a2) else min(max(vddl - bias, low), high)
