# n-well amplifier: long input pair loads the summing node

**Failure.** To raise sw_amp_nw's loop gain (67.5 dB against 70) the input pair was made
W = 150, L = 3 um (450 um2 a device). Loop bench (scratch deck nw/loop_nw.sp, tt, 27 C,
50 pF): loop gain rose only to 70.0 dB while the crossover fell from 0.86 to 0.54 MHz and
the phase margin from 74 to 58 deg.

**Cause.** Thin-oxide gate capacitance (about 8.5 fF/um2) puts about 3.8 pF on SM; with
R1 || RF (about 218 kOhm) that is a pole near 0.2 MHz, which the 0.29 pF across RF does not
cancel.

**Fix.** Pair back to 150 um2 (W = 75, L = 2). The loop gain is still short (68.0 dB at tt,
66.6 at ss, 63.9 at ff): open, see the amplifier's report.
