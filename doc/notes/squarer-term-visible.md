# The squared term is in the wells: the channel with and without the squarer's output

**Run.** The eq bench's deck at tt, 27 C (signoff's deck of `signoff sim signoff/sumwell.toml
eq --corner tt`, first-cut blocks of this landing), with the reference sweep narrowed to
steps of 10 mV, run twice outside the project: as it is, and with each squarer's IOUT moved
from the summing node SM to a node that a voltage-controlled source holds at SM's voltage, so
that the squarer's current no longer reaches the network (every other device unchanged). The
difference in each well is the squarer's term, set against the fit's A2*x^2 (A2n = 12.95 /V,
A2p = 8.52 /V) at the same sensed shift x = v(REPN) - VTN0 or y = VTP0 - v(REPP).

**p-well** (VPW(without) - VPW(with), mV; where neither run reaches the forward limiter):

| x (mV) | -43.7 | -33.7 | -23.7 | 26.3 | 36.3 | 46.3 | 56.3 |
|---|---|---|---|---|---|---|---|
| term | 22.19 | 13.22 | 6.89 | 8.97 | 16.32 | 26.29 | 38.44 |
| A2n*x^2 | 24.74 | 14.72 | 7.28 | 8.95 | 17.05 | 27.75 | 41.03 |
| ratio | 0.897 | 0.898 | 0.947 | 1.002 | 0.957 | 0.947 | 0.937 |

The p-well squarer moves VPW by the predicted A2*x^2 within 10 % from x = -24 to +56 mV
and 10.2 to 10.3 % short at -34 and -44 mV. Above x = +66 mV the forward limiter
(0.374 V at this corner) holds one run or both, so the difference no longer measures the term.

**n-well** (VNW(with) - VNW(without), mV): 0.50 of the predicted term at y = +13 and +23 mV,
0.65 at +33, 0.75 at +43, 0.80 to 0.84 from +53 to +73 mV; for y <= -37 mV both runs sit on
the reverse limiter (1.580 V). The n-well squarer (sw_square_p) is short of its design
equation at small y at 27 C: its term is visible but not within 10 % (listed in signoff/pending).

**Cause of the n-well shortfall.** sw_square_p's term is 0.81 to 0.95 of its design
equation at tt, 27 C in its own bench (doc/notes/squarer-headroom.md), and smaller near
y = 0, where its folded input followers leave a soft dead band.

**Fix.** Not yet made: the squarers' rework (offset, headroom at ss, -40 C, the n-well
cell's dead band) is an open item of signoff/pending.
