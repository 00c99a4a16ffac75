# Squarer: a systematic output offset of 0.2 to 3 nA keeps the small term outside 10 % (open)

**Run.** `signoff sim benches/design/squarer.toml sq_pw --corner tt|ss_cold|ff_hot` and
`sq_nw`, the cells of this branch's last commit. Output offset at x = 0 (nA) and the term
over the fit's A2*x^2 at |x| = 20 / 40 / 60 mV (the worse of +x and -x) and at the forward
range edge plus 20 %:

| cell, corner | offset | 20 mV | 40 mV | 60 mV | edge + 20 % |
|---|---|---|---|---|---|
| sw_square_n, tt | 1.36 | 1.19 | 1.04 | 1.03 | 1.00 |
| sw_square_n, ss_cold | 0.19 | 0.91 | 1.01 | 1.04 | 1.00 |
| sw_square_n, ff_hot | 2.91 | 1.43 | 1.07 | 1.03 | 0.95 |
| sw_square_p, tt | 1.43 | 1.32 | 1.08 | 1.05 | 1.03 |
| sw_square_p, ss_cold | 0.20 | 0.90 | 1.00 | 1.04 | 1.03 |
| sw_square_p, ff_hot | 3.04 | 1.71 | 1.16 | 1.07 | 1.04 |

The same decks at the other end of the temperature span (`--at temp=...`), worse of +x and -x:

| cell, corner, temperature | offset | 20 mV | 40 mV | 60 mV | edge + 20 % |
|---|---|---|---|---|---|
| sw_square_n, tt, -40 C | 0.81 | 1.08 | 1.04 | 1.04 | 0.99 |
| sw_square_n, tt, 125 C | 2.05 | 1.36 | 1.08 | 1.05 | 1.01 |
| sw_square_n, ss, 125 C | 1.31 | 1.25 | 1.07 | 1.06 | 1.02 |
| sw_square_n, ff, -40 C | 1.71 | 1.23 | 1.07 | 1.05 | 0.89 |
| sw_square_p, tt, -40 C | 0.86 | 1.14 | 1.05 | 1.05 | 1.02 |
| sw_square_p, tt, 125 C | 2.16 | 1.60 | 1.16 | 1.10 | 1.06 |
| sw_square_p, ss, 125 C | 1.38 | 1.42 | 1.13 | 1.10 | 1.07 |
| sw_square_p, ff, -40 C | 1.79 | 1.35 | 1.08 | 1.05 | 0.99 |

At ff, -40 C the p-well squarer's V-to-I falls to 0.946 of x/RX at x = +104 mV (INM = 0.38 V
less the shift), so its term is 11 % short there (0.99 at the range edge's -96 mV side).

So, at the corners' own temperatures, the term is within 10 % of the fit from |x| = 40 mV (p-well) and y = 60 mV (n-well) at the
three corners, not below. At ss, -40 C the underlying offset is negative and the output diode
clips it (0.2 nA is leakage): a dead band of a few mV of x. In volts the offset is small
(2.9 nA through RF 0.97 MOhm is 2.8 mV at VPW, ff_hot), and the 20 mV term itself is 5 mV.

**Cause** (device currents at x = 0 from the runs' decks): drain-voltage differences between
each mirror's diode and its copy. ff, 125 C: the fold copy into QA (VSD 1.17 V) carried 0.8 %
more than its diode (0.96 V), +5.5 nA a half at l = 8 (halved at l = 16); the I1 copies at S1
(1.30 V) 1.2 % above M1 at QA (0.72 V) against 0.6 % for the IN copies at S2; M2 (drain at
VDDA) 0.35 % above M4 (diode). At ss, -40 C the fold copy sits below its diode's VSD
(0.92 V against 1.26 V): -7.6 nA a half.

**Fix.** Not found in this round. Cascodes that hold each copy at its diode's voltage need
about 0.3 V more than ss, -40 C, VDDA 1.71 V leaves above the 1.2 V pfet VSG and P = 1.57 V.
