# sw_square_n alone: the term misses its equation by a pedestal residue at ss_cold and ff_hot (open)

**Run.** `signoff run signoff/sw_square_n.toml` (bench `benches/sw_square_n_term.sp`, on the
drawn cell's extraction; `signoff sim signoff/sw_square_n.toml sq_term --schematic` gives the
same figures to 0.01 %). The squarer alone, inputs through 1 kOhm, loaded by sw_net_pw, IOUT
against G*(x/RX)^2 counted from the corner's own RN and RX:

| corner | x = -80 mV | -40 mV | +45 mV | +90 mV | IOUT at x = 0 |
|---|---|---|---|---|---|
| tt | 75.9 / 78.6 nA (3.3 %) | 18.5 / 19.6 (5.9 %) | 23.4 / 24.8 (5.7 %) | 95.8 / 99.1 (3.3 %) | 1.6 nA |
| ss_cold | 57.2 / 72.1 (20.7 %) | 3.1 / 18.0 (82.9 %) | 9.1 / 22.8 (60.1 %) | 96.7 / 91.0 (6.3 %) | 0.001 nA |
| ff_hot | 97.4 / 85.5 (13.9 %) | 35.4 / 21.4 (65.6 %) | 40.6 / 27.0 (50.6 %) | 118.9 / 107.8 (10.4 %) | 15.7 nA |

The row sq_term_pwell (10 %, the architecture's squarer rule) is met at tt only.

**Cause.** Not the layout: the schematic misses by the same figures. IOUT - equation is nearly
the same at every x of a corner (-15 nA at ss_cold for x < 0, +12 to +14 nA at ff_hot): what is
left of the 2*IN pedestal when the two core halves and the two M3 copies do not carry the same
current at x = 0. Their drains sit at different voltages (the bench's figures at x = 0): the
quad's diodes M1CA and M3C at 0.76 V (ss_cold) and 0.70 V (ff_hot), the pedestal copies MQA and
MQB at S1 = 1.39 V and 1.17 V, the M3 copies MR1 and MR2 at S2 = 0.41 V and 0.80 V. At ss_cold
the residue is negative, and the output diode, which cannot carry a negative current, clamps
it to zero: a dead band (IOUT 0.001 nA at x = 0, 3.1 nA against 18.0 nA at x = -40 mV).

**Fix.** Open, in the squarer's schematic, not in its layout: the quad's diodes and their
copies at one drain voltage (the architecture's L5). Cascoding the copies at a low gate put
them in triode at the range edge (doc/notes/squarer-pedestal-cascode-triode.md); the reworked
cell of 8e1a8fa kept them uncascoded and brought S2 towards S1 with a wide, short turn-round
diode (w=16 l=2), and was taken out for its slow wake (doc/notes/squarer-rework-wake-tail.md).
