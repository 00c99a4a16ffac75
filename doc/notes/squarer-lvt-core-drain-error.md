# Squarer: a low-Vt translinear core gives 4 to 5.5 nA of output offset (failed)

**Run.** `signoff sim benches/design/squarer.toml sq_pw --corner tt|ss_cold|ff_hot` on a
sw_square_n with the quad, the reference stack and the pedestal copies in nfet_01v8_lvt
w=1.25 l=20 (the kit's longest low-Vt bin; l = 24 has no model), meant to lower P = 2 VGS
by 0.25 V for the IN feeder's headroom at ss, -40 C. Output offset at x = 0: 4.8 nA (tt),
3.8 nA (ss_cold), 5.6 nA (ff_hot); term over the fit at x = 20 mV: 1.9 (all three).

**Cause** (device currents at x = 0, tt, from the run's deck with `@m` prints): the low-Vt
device moves its current much more with VDS than the regular one. M1 carried 1.6 % more than
M3 (M2's drain at VDDA, VDS 1.16 V, against M4's 0.64 V) and the copy XMQA 2 % more than M1
(S1 at 0.98 V against QA at 0.64 V): 19 nA more than 2*IN in I1A + I1B, a quarter of it at
the output. The regular nfet w=1 l=16 moved 0.35 % and 0.7 % over the same voltages.

**Fix.** Regular nfet w=1 l=16 for the core again; the IN feeder XPI0/XPI1 made w=16 l=4 (see
doc/notes/squarer-in-feeder-ss.md) so that P = 1.57 V at ss, -40 C no longer starves it.
