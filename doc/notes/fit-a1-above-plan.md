# Body-effect fit: A1 and A2 about twice the plan's estimate

**Finding.** model/fit.py on the sensor units (L = 0.15 um, W = 4 um, 1.863 uA a unit,
tt, 125 C, body swept -0.6 to +0.45 V forward-positive) gives

| | Vto V | gamma V^0.5 | phiF V | A1 | A2 /V | residual rms / max mV |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5227 | 0.2779 | 0.2992 | 5.567 | 12.95 | 0.97 / 2.31 |
| pfet_01v8_hvt | 0.6219 | 0.3425 | 0.3806 | 5.094 | 8.524 | 0.14 / 0.43 |

against the plan's hand estimate of A1 about 2 to 3 and A2 about 3 /V (R5), taken from
the kit's binned long-channel parameters.

**Cause.** The short-channel device's body effect is weak: the simulated slope
dVt/dVBS at VBS = 0 is -0.184 (nMOS) and -0.197 (pMOS), that is 1/A1 near 0.18 to
0.2. It is not the sweep range: fits over -0.3..+0.3 V give A1 = 5.46 (n) and 5.08 (p).

**Consequences for the plan (not changed here).** The equation stays in range only for
x from -0.080 to +0.087 V (p-well, edges -0.53 and 0.385 V) and y from -0.034 to +0.089 V
(n-well, edges 1.58 and 1.015 V); the squarer's input range (R5) shrinks accordingly.
Sensor mismatch at the output is about 1.4 mV x 5.6 = 7.8 mV sigma, and GBW >= 0.75 MHz x
(1 + A1) becomes about 4.9 MHz (R9). The law is the kit's device; the sensor is not
changed to move it.
