# Squarer: V-to-I headroom at ss, -40 C at the channels' own common mode (open)

**Failure.** DC sweep of x from -0.45 to +0.45 V at ss, -40 C, VDDA 1.71 V, with each cell
at its channel's own common mode (sw_square_n: INP = VSN = 0.68 V, INM = INP - x;
sw_square_p: INM = VSP = 0.40 V, INP = INM + x). sw_square_n (cells/ as of round 2):
Ix is 32 % of x/RX at x = -0.11 V and the term is 0.28 to 2.86 times the design
equation inside |x| <= 0.11 V; the p cell: term 0.001 to 0.77 of the equation (dead band).
No fold-back at either cell (Isq never falls as |x| grows, -0.45..+0.45 V, any corner).

**Cause.** n cell: the pfet follower's output RXA sits at 1.66 V at x = 0 (VSG of the
L = 0.25 um follower near 0.98 V), 50 mV below VDDA, so the Ib2 source and the follower
leave saturation as INM rises. A pfet follower needs INP below about 0.63 V there; an nfet
follower needs it above about 0.85 V; the input sits at 0.57 to 0.79 V. The p cell's
failure at this common mode was measured and not traced.

**Fix.** Not done. Options: a follower device of lower |Vt| (the interface lists
nfet_01v8, pfet_01v8, pfet_01v8_hvt for 1.8 V; another kit device is the integrator's
choice), or an op-amp-driven V-to-I with its pair chosen for 0.3 to 0.9 V.
