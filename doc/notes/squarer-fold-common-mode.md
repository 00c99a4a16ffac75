# Squarer: offset from the shunt fold and the output pedestal (open)

**Failure.** A second sw_square_n (scratch, not in cells/): M4's drain moved to VDDA so that
M2A, M2B and M4 sit at one VDS at x = 0 (P set by a copy of M3 against IN), and a pedestal
of 3 IN/4 in the output diode so that the turn-round node S1 sits at S2 (within 1 to 6 mV).
DC sweep at the channel's own common mode (INP 0.60 / 0.52 / 0.68 / 0.48 V, IOUT at 0.45 V,
RX as in sw_net_pw): offset at x = 0 of -3.6 nA (tt, 27 C), +6.5 nA (tt, 125 C),
-8.2 nA (ss, -40 C), +14.2 nA (ff, 125 C, 1.89 V), against 5 nA. The first cut at the
same common mode: +1.7, +9.0, +0.6, +15.6 nA.

**Cause.** At tt, 27 C the fold diodes FA, FB sit at 0.59 V while their copies drive the
core nodes QA, QB at 0.73 V: the copies' VSD is 0.14 V short and each injects about 5 nA
less than the nfet copy takes, a common-mode current in both halves that goes 1:1 into
I1A + I1B (QA 1.4 mV below NR). The mismatch moves with VDDA - VGS(core) - VSG(fold), so
it changes sign and size over the corners. At 125 C the pedestal's own subtraction adds a
positive offset: the output unit at VSD 1.44 V against its diode at 0.83 V, the pedestal
copies at VDS 1.06 V and 0.45 V against their diode at 0.54 V.

**Fix.** Not done. To try: a J injection with no fold (sinks only, with a replica half
taking (SA + SB)/2 as the reference), and the pedestal removed before the output mirror
or cascoded; a smaller shunt quiescent current.
