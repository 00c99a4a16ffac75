# Squarer: input and core headroom at ss, -40 C and for inputs near 1 V (open)

**Failure.** sw_square_p at tt, 27 C (INP = 0.8 V, INM = 0.8 V - x): the term is more
than 10 % high for x <= -0.18 V (INM >= 0.98 V), 20 % at x = -0.2 V. At ss, -40 C,
VDDA 1.71 V it fails over most of the range (Ix down to 5 % of x/RX for x < 0).
sw_square_n at ss, -40 C, VDDA 1.71 V: a dead band for |x| < 0.06 V (negative offset,
clipped to zero), the term 30 to 45 % high for x > 0.19 V.

**Cause.** The kit's pfet_01v8 has a high |Vt| (VSG at 0.1 uA/um, W = 4 um, L = 0.15 um:
0.58 V at tt, 27 C, 0.82 V at ss, -40 C). A pfet follower output is INP + VSG, which
reaches VDDA less the Ib2 source's 0.1 V at INP near 1.0 V (tt) or 0.7 V (ss, -40 C); an
nfet follower fails the other way at the low end. The core's reference node P is
2 VGS = 1.56 V at ss, -40 C, leaving 0.15 V for the pfet copy that feeds IN; the 2 IN
turn-round pfet diode drops 1.3 V there.

**Fix.** Not done in this cut. In the channel at ss, -40 C the sensed shifts are large and
positive (the equation is beyond the forward edge), which is where the n squarer's top
end sits; the p squarer's failing side (y < 0) is not reached there. Options: a
rail-to-rail input V-to-I, a lower-density core (lower 2 VGS) with its square-law error
measured, or the p squarer's followers referenced to VDDL.
