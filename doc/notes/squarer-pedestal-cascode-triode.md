# Squarer: cascoded pedestal copies at a low common gate leave the term 37 % short (failed)

**Run.** `signoff sim benches/design/squarer.toml sq_pw --corner tt` (and ss_cold, ff_hot) on a
sw_square_n whose pedestal copies XMQA, XMQB, XMR1, XMR2 (nfet w=1 l=16) each had a low-Vt
cascode (w=2 l=1) with its gate on VCN, the shunt cascodes' gate (0.76 / 0.81 / 0.71 V).
Term over the fit's A2n*x^2 at x = +104 mV (the range edge plus 20 %): 0.63 (tt), 0.76
(ss_cold), 0.45 (ff_hot); at +40 mV 0.84 (tt).

**Cause.** The cascodes hold the copies' drains near 0.3 V. At the range edge I1A is about
3.7 IN (1.1 uA), where the w=1 l=16 copy needs more than 0.3 V: XMQA falls into triode and
carries less than I1A, so the term compresses as x grows. A gate high enough (P, 1.5 V, so
that the copies sit at the diodes' own VDS) leaves the turn-round node S2 no room at ss,
-40 C (S2 = 0.47 to 0.54 V).

**Fix.** The copies stay uncascoded at L = 16; the turn-round diode is wide and short
(w=16 l=2), which lifts S2 towards S1 where the output diode carries almost nothing
(0.83 V against 1.04 V at tt, 0.74 V with w=8 l=4), so the I1 and IN copies see nearly the
same drain voltage. Term at +104 mV then 1.00 (tt), 1.00 (ss_cold), 0.95 (ff_hot).
