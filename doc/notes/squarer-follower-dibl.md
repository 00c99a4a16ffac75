# Squarer V-to-I: follower gain 0.95 from DIBL

**Failure.** In the first cut of sw_square_n the input followers (folded flipped voltage
followers, pfet_01v8 W = 8 um, L = 0.25 um at a fixed 0.625 uA) passed the input difference
to RX with a gain of 0.951 to 0.955 (tt, 27 C, DC sweep of x = INP - INM from -0.2 to
+0.23 V). Ix was 4.8 % low, so the squared term was 9.5 % low against the design equation.

**Cause.** The follower's drain sits on the shunt's gate, which does not move with the
input, so its source-drain voltage moves with INP. At L = 0.25 um the kit's pfet changes
VSG by about 5 % of a change in VSD at fixed current (drain-induced barrier lowering).

**Fix.** A self-cascode on each follower: a second pfet with the same gate (INP or INM),
wider and shorter (W = 16 um, L = 0.15 um in sw_square_n), whose lower VSG holds the
follower's VSD fixed (0.22 V at tt, 27 C). Follower gain 0.991 in the same sweep.
A longer follower was not an option: the pfet's |Vt| rises steeply with L (VSG at
0.1 uA/um, W = 4 um: 0.58 V at L = 0.15 um, 0.91 V at L = 0.5 um, tt, 27 C), and at
ss, -40 C, VDDA 1.71 V the follower output must stay below about 1.58 V with INP at 0.68 V.
