# The sequencer's flops took a wrong state with a 1 ns transient step

**Seen.** The sequencer (rtl/sumwell_seq.sv mapped to sky130_fd_sc_hd, simulated as
transistors at 1.4 V, tt 27 C, CLK 25 MHz with 1 ns edges) never raised REL in a 3 us
transient run with `.tran 1n 3u` (trapezoidal integration, so a largest step of 1 ns),
although the same gate netlist in Icarus (the kit's functional Verilog models) raised
REL after N_BIAS cycles and READY after N_SETTLE more. The flop of state bit 2 took a
D input that changed 1.7 ns after the clock edge: the flops' internal nodes were not
resolved across the edge. `reltol=1e-4` moved the error to another edge; Gear with a
1 ns step got REL right and READY wrong.

**Cause.** Numerical: the kit's hd flops have small internal capacitances, and a step
as long as the clock edge lets the integrator step over the master latch's closing.

**Fix.** Every transient bench with the sequencer runs with a largest step of 0.5 ns
(`.tran 0.5n ...`). With it, trapezoidal and Gear integration both gave the Icarus
timing at every event (EN rising: BIAS_EN at 206 ns, REL at 366 ns, READY at 2.366 us;
EN falling: REL and READY at 2.606 us, BIAS_EN at 2.646 us, with N_BIAS = 4). KLU
(`.option klu`, set for every run in signoff/sumwell.toml) cut the run time of the
sequencer alone from 59 s to 46 s for 1 us. Scratch decks of this study were run
outside the project; the project's wake and channel benches carry the 0.5 ns step.
