# n-well amplifier: reverse edge 30 mV high for a microsecond (divider not flat)

**Failure.** `signoff sim benches/design/amp_nw.toml nw_wake --corner tt`: released into a
reverse ask, VNW reached 1.596 to 1.612 V and came down to the reverse edge (1.565 V) with a
~1.2 us time constant; the reverse wake took 1.9 to 2.3 us and the hold drifted over its last
microsecond.

**Cause.** SENSE reaches the reverse-edge pair through the divider RD (13 over 24 units of
~48.5 kOhm, 409 kOhm at SD) with XCDT/XCDB meant to keep it flat in frequency. The fast ratio
was under 24/37: XCDT (1.8 pF) against XCDB, the pair's gate and the resistors' own distributed
capacitance, so the edge first sat ~30 mV high and then drifted to the DC ratio with the
divider's time constant. Raising XCDT to 1.92 pF moved the peak by only 2 mV (1.595 V), so the
bottom capacitance is larger than the sum of XCDB and the gate.

**Fix.** XCDT swept on the same deck (tt; highest VNW, reverse wake from EN, hold at 4.5 us):
25 x 25 um: 1.634 V, 2.17 us; 31 x 31: 1.595 V, 1.90 us; 37 x 37: 1.571 V, 0.57 us, 1.5641 V;
40 x 40: 1.563 V, 0.59 us, 1.5630 V (edge first low, creeping up). Kept 37 x 37 (2.7 pF).

**Status.** In cells/sw_amp_nw.spice. The ratio of a MIM capacitor to res_high_po's own
capacitance moves with the corners: ss_cold and ff_hot on the same deck gave highest VNW
1.565 V and 1.587 V.
