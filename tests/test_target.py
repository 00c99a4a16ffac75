"""model/target.py, and benches/common/equation.spice held to it (ngspice, no kit models)."""

import json
import re
import subprocess

import numpy as np
import pytest

import target
from conftest import ROOT

A1, A2 = 5.0, 10.0          # vertex at x = 0.25 V, where the law gives 0.625 V


def test_known_answers_inside_the_range():
    # 5*0.05 - 10*0.0025 = 0.225 V; the n-well mirror: 1.4 - 0.225 = 1.175 V
    assert target.target("n", 0.05, A1, A2) == pytest.approx(0.225)
    assert target.target("p", 0.05, A1, A2) == pytest.approx(1.175)
    # a negative shift asks for reverse bias: 5*(-0.05) - 10*0.0025 = -0.275 V
    assert target.target("n", -0.05, A1, A2) == pytest.approx(-0.275)
    # the n-well mirror: 1.4 + 0.275 = 1.675 V lies beyond the reverse edge
    assert target.target("p", -0.05, A1, A2) == 1.55


def test_edges_and_vertex():
    assert target.target("n", 0.2, A1, A2) == 0.4            # law 0.6: the forward edge
    assert target.target("n", -0.2, A1, A2) == -0.5          # law -1.4: the reverse edge
    assert target.target("n", 0.4, A1, A2) == 0.4            # beyond the vertex (law 0.4 exactly)
    assert target.target("n", 0.6, A1, A2) == 0.4            # law -0.6 there, but the target is forward
    assert target.target("p", 0.2, A1, A2) == 1.0
    assert target.target("p", 0.6, A1, A2) == 1.0
    assert target.target("p", -0.2, A1, A2) == 1.55


def test_vddl_moves_only_the_nwell():
    assert target.target("p", 0.05, A1, A2, vddl=1.33) == pytest.approx(1.105)
    assert target.target("n", 0.05, A1, A2, vddl=1.33) == pytest.approx(0.225)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        target.target("x", 0.05, A1, A2)
    with pytest.raises(ValueError):
        target.target("n", 0.05, A1, -A2)


# reltol tight: at ngspice's default (1e-3) a DC sweep accepts a quadratic behavioural source
# one Newton step early, up to 1e-3 of its value (0.85 mV at VNW 1.45 V, 10 mV steps)
DECK = """* the decks' equation, swept against model/target.py
.options reltol=1e-7
.param vddl=1.4 a1n={a1n} a2n={a2n} a1p={a1p} a2p={a2p}
Vrepn REPN 0 0.5
Vx VTN0S REPN 0
Vrepp REPP 0 0.8
Vy VTP0S REPP 0
.include {root}/benches/common/equation.spice
.control
dc Vx -0.3 0.7 0.01
wrdata {out} v(XN) v(TGN)
dc Vy -0.3 0.7 0.01
wrdata {out2} v(YP) v(TGP)
.endc
.end
"""


@pytest.mark.parametrize("a1n,a2n,a1p,a2p", [(5.567, 12.95, 5.094, 8.524), (3.0, 4.0, 6.0, 9.0)])
def test_equation_deck_matches_the_python_target(tmp_path, a1n, a2n, a1p, a2p):
    # VTN0S = REPN + Vx, so x = REPN - VTN0S = -Vx; y = VTP0S - REPP = Vy
    deck = tmp_path / "eq.sp"
    out, out2 = tmp_path / "n.csv", tmp_path / "p.csv"
    deck.write_text(DECK.format(a1n=a1n, a2n=a2n, a1p=a1p, a2p=a2p, root=ROOT, out=out, out2=out2))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    for path, kind, a1, a2 in ((out, "n", a1n, a2n), (out2, "p", a1p, a2p)):
        data = np.loadtxt(path)
        shift, deck_target = data[:, 1], data[:, 3]
        assert len(shift) == 101
        expected = np.array([target.target(kind, s, a1, a2) for s in shift])
        assert np.max(np.abs(deck_target - expected)) < 1e-9


def test_pmos_replicas_are_the_fitted_unit():
    """The benches' pMOS replica is written out with the unit's W and L (the kit's bins meet at
    W = 1, L = 0.15 um, where w={wup} lands in another bin): they must stay the fit's unit."""
    unit = json.loads((ROOT / "model" / "fitted.json").read_text())["p"]
    for deck in ("benches/common/channels.spice", "benches/common/top.spice", "benches/loop.sp"):
        lines = [line for line in (ROOT / deck).read_text().splitlines() if line.startswith("Xrepp ")]
        assert len(lines) == 1, deck
        size = dict(re.findall(r"\b([wl])=([\d.]+)\s", lines[0] + " "))
        assert float(size["w"]) == pytest.approx(unit["unit_w_um"]) and float(size["l"]) == pytest.approx(unit["unit_l_um"]), deck
