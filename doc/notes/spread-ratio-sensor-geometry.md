# The spread ratio misses 0.6666 with the first-cut sensor units (R10)

**Seen.** `signoff sim signoff/sumwell.toml spread --corner tt` (125 C, VDDA 1.8 V,
first-cut blocks): ring frequency at the rails ss 217.4, tt 273.3, ff 317.6 MHz (spread
0.368 of tt); with sumwell ss 238.1, tt 273.7, ff 307.7 MHz (spread 0.254): ratio 0.694,
against 0.6666. The ff die gets VPW -0.237 V and VNW 1.543 V: the n-well can reverse-bias
only 0.15 V (R10), and the circuit sits 5 to 20 mV off the law at ss and ff.

**Cause.** Two parts. (1) The law itself, with ideal wells, gives 0.671 with the first-cut
sensor unit (nfet_01v8 / pfet_01v8_hvt W = 4 um, L = 0.15 um, 1.86 uA a unit): a W = 4 um
unit sees less of the corners' shift than the ring's own 0.65 and 1.0 um devices do
(ss, 125 C: y = +70.7 mV; ff: y = -30.5 mV). (2) The circuit's error at ss and ff adds
about 0.02.

**Study** (outside the project: the fit's own functions for A1, A2 and each corner's shift
at 125 C, the ring at ss/tt/ff with its wells held at the law's clipped values):

| sensor unit W (um) | unit current | A1n / A1p | x ss / ff (mV) | y ss / ff (mV) | ratio |
|---|---|---|---|---|---|
| 4 (first cut) | 1.86 uA | 5.57 / 5.09 | +35.0 / -40.1 | +70.7 / -30.5 | 0.671 |
| 4 | 7.45 uA | 5.98 / 5.32 | +35.2 / -41.6 | +70.2 / -21.3 | 0.653 |
| 4 | 29.8 uA | 6.41 / 5.86 | +35.1 / -42.6 | +68.0 / +2.9 | 0.685 |
| 1 | 0.47 uA | 5.49 / 5.12 | +32.8 / -33.0 | +89.8 / -98.6 | 0.637 |
| 1 | 1.86 uA | 5.80 / 5.36 | +31.5 / -30.3 | +91.7 / -101.0 | 0.660 |
| 0.65 | 0.30 uA | 5.35 / 5.15 | +37.6 / -40.0 | +94.5 / -100.5 | 0.633 |
| 0.65 | 1.21 uA | 5.62 / 5.44 | +38.4 / -40.7 | +95.4 / -101.9 | 0.613 |

**Fix (not made in this landing).** The lever is the unit's width, as R10 expected: units
as narrow as the logic's devices see the pMOS corners' shift three times more strongly.
It conflicts with R1: a 0.65/0.15 unit has about 32 mV of sigma(Vt), so 2 mV at VSN takes
about 250 units (nMOS) and more for pfet_01v8_hvt. The sensor rework (narrow units in a
larger array, or a narrow-unit sensor beside a wide-unit one) is listed in signoff/pending
with the row's best figure.
