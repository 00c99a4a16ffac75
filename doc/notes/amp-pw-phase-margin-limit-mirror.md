# p-well amplifier: 47 deg of phase margin into 1 kOhm + 50 pF

**Failure.** Loop gain of sw_amp_pw, loop broken between OUT and SENSE (scratch deck
pw/loop_pw.sp, tt, 27 C, 1 kOhm + 50 pF): crossover 0.74 MHz with 47 to 49 deg of phase
margin against 60 designed.

**Cause.** The forward limit mirror (XMLIM, in series above the driver XMMAIN) sits in
triode in normal operation and degenerates the driver: about 0.7 kOhm against 1.2 mS, which
nearly halved the second stage's transconductance and brought the output pole (with the
50 pF) down to the loop crossover.

**Fix.** Limit mirror and its diode twice as wide (4 x W = 120 um and 20 um, L = 1 um, same
x24 ratio), driver W = 200 um, nulling resistor 1.9 -> 5 kOhm. Phase margin 60.4 deg at
0.80 MHz (tt, 27 C, 50 pF), 79 deg with 5 pF; the forward edge moved and the limiter pair's
width ratio was reset from the DC bench.
