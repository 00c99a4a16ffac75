# The Monte Carlo: sumwell reduces the ring's frequency sigma 1.51x, against the stretch row's 2.5x (open)

**Run.** `make mc` (runs/mc.md): 200 dies on the model from block runs at tt, 125 C, and the ring
fit (16 transistor runs, 0.39 % at most, 0.26 % at most on the three runs left out).
sigma_reduction is 1.507, and its 90 % bootstrap interval is 1.496 to 1.515. The ideal wells give
2.533, the bound of the output ranges. The 40-die mc bench gives 1.512 and 3.13. The spread row on
transistors (0.657, runs/spread_edges.md) is a ss-to-ff reduction of 1.52, the same figure.

**Cause.** The sensor's W 4 um units see only part of the ring's devices' Vt shift. Over the
five processes at 125 C the least-squares line from the ring's device to the sensor's unit has a
slope of 0.61 for the nMOS (W 0.65 um against 4 um) and 0.66 for the pMOS (pfet_01v8_hvt W 1.0 um
against 4 um). It leaves 15 mV and 25 mV: at sf and fs the ring's nMOS moves by 77 mV and the
sensor's by 40 mV, and at ff the ring's pMOS moves by 99 mV and the sensor's by 31 mV. So each well
cancels about two thirds of the shift that slows or speeds the ring. The
output ranges leave little room above the row as well: with ideal wells 64 of 200 dies hold the
n-well at its reverse edge (VDDL + 0.15 V) and 16 at its forward edge, and the bound is 2.53.

**Fix.** None in this landing. The lever is the one that the architecture names for the spread
(V1): sensor units as narrow as the logic's devices, with their averaging bias removed. They see
the corners' width-dependent shift as the ring does. The bound of 2.53 stays: no law inside the
output ranges can pass it.

**Later.** The pMOS sensor is now built of units at the ring's own pMOS size (design review P1,
U2; doc/notes/spread-ring-drawn-junctions.md), and the ring's kit cells carry their drawn
junctions. `make mc` on the tree of commit 6b5ae3e (runs/mc.md): the pMOS map's slope is 1.00
(the sensor's units are the ring's device), the nMOS map's stays 0.61; sigma_reduction is 1.687
(1.637 to 1.737), and the ideal wells' bound 2.394.
