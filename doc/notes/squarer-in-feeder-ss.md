# Squarer: the IN feeder at ss, -40 C puts the term 12 % above the fit (fixed)

**Run.** `signoff sim benches/design/squarer.toml sq_pw --corner ss_cold`, sw_square_n with
the regular core (w=1 l=16) and the IN feeder XPI0/XPI1 pfet w=8 l=1. Term over the fit's
A2n*x^2: 1.17 at x = 40 mV, 1.13 at 80 mV, 1.09 at 96 mV; 1.06 to 1.08 at tt.

**Cause.** P = 2 VGS = 1.57 V at ss, -40 C, VDDA 1.71 V leaves XPI1 0.14 V, against 0.8 V on
its diode XPI0: the reference stack got 264 nA where RN took 288 nA (8 % low), and
G = K/(2*IN) rose by as much. At ff, 125 C (XPI1 at 0.47 V) it ran 14 % high with l = 2.

**Fix.** XPI0/XPI1 w=16 l=4: same run, term 1.01 at 40 mV, 1.04 at 80 mV, 1.00 at 104 mV
(ss_cold); 0.99 to 1.04 from 40 to 104 mV at tt; 1.06 to 0.95 at ff_hot.
