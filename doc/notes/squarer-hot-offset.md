# Squarer: output offset of 9 to 20 nA at 125 C (open)

**Failure.** DC sweep of x at VDDL 1.4 V, IOUT held at 0.3 V (sw_square_n) or 1.0 V
(sw_square_p), RX two res_high_po units: offset at x = 0 of 9.0 nA (n, tt, 125 C),
15.6 nA (n, ff, 125 C, VDDA 1.89 V), 11.5 nA (p, tt, 125 C) and 19.9 nA (p, ff, 125 C),
against 1.5 nA and 0.5 nA at tt, 27 C and a limit of about 5 nA. The term is then 7 to 9 %
high at the range edge and more than 10 % high where A2*x^2 is 20 to 60 mV.

**Cause** (device currents at x = 0, tt, 125 C, sw_square_n): the two copies of the M1
diodes that carry I1A + I1B sit at VDS 1.10 V, the two copies of M3 that take 2 IN at
0.71 V, the diodes at 0.70 V: channel-length modulation adds 12.8 nA to the sum and not
to the 2 IN. The core's upper devices (M2 at VDS 1.10 V against M4 at 0.70 V) and the
common part of the shunt copies (fold pfet 2.1 nA above its nfet twin) add 8.6 nA more.

**Fix.** Not done in this cut. To try: hold the M1 and M3 copies at one VDS (cascodes with
a common gate), longer core devices, and the shunt-copy fold at matched VSD.
