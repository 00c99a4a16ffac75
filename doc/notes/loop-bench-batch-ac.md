# The loop bench's batch .ac stopped with "Too many iterations without convergence"

**Seen.** benches/loop.sp, with `.ac dec 40 100 1g` and `.meas ac` lines in the netlist,
stopped at tt with "doAnalyses: Too many iterations without convergence" and "no data saved
for A.C. Small signal analysis", after ngspice had printed "Dynamic gmin stepping completed".
The same netlist with a plain operating point (`op` in .control) converged
(VPW 0.255 V at x = +50 mV, VNW 1.171 V at y = +50 mV, both on the equation), and changing
the inductor break from 1 TH to 1 GH, dropping KLU, `noopiter`, `gminsteps=100` and
`itl1=500` each left the batch failure as it was.

**Cause.** Not found. The batch analysis path with these .meas lines does not run where the
interactive one does (ngspice also warned "can't parse 'vd'" and "can't parse 'vp'" on the
.meas lines).

**Fix.** The bench runs its AC sweep and measures from a .control block (`ac`, `meas`,
`let`, `print`); at tt it then gave a phase margin of 93 deg (p-well) and 86 deg (n-well)
with the first-cut amplifiers.
