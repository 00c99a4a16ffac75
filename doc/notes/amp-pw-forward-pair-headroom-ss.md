# p-well amplifier: forward limiter pair out of headroom at ss, -40 C

**Failure.** First cut of sw_amp_pw (forward pair of g5v0 nMOS, 2.1:1 widths, 16 kOhm source
resistors, tail to VNEG), real network A1 = 5.57: in the eq bench at ss_cold the forward edge
sat at 0.334 V and drooped further as the equation asked less (0.28 V with the equation at
0.40 V); at tt it moved from 0.373 to 0.382 V with how far beyond the edge the equation asked
(scratch deck dc/base_*.sp, the eq run with the sweep printed).

**Cause.** The pair's common mode is the edge, 0.385 V; a g5v0 nMOS needs about 0.93 V of
Vgs at 5 uA at ss, -40 C, and 80 mV dropped in each source resistor, so the tail sat about
0.06 V above VNEG = -0.76 V, in triode, and the limit current collapsed. The 2.1:1 widths put
a built-in offset of n*Ut*ln(ratio) on the edge, which moves with temperature.

**Fix.** Equal widths (balance at SENSE = VREFF) with the mirror ratio chosen so that at
balance the bound plus the floor equals the sink (x20: 100 + 20 = 120 uA); 8 kOhm source
resistors. The tail keeps about 0.17 V at ss, -40 C. Forward edge now 0.380..0.385 V (tt),
0.386..0.391 V (ff_hot), 0.367..0.378 V (ss_cold: still 7 to 18 mV low, see the pending list).
