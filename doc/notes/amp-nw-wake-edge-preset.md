# n-well amplifier: wake from the clamp dives through the forward edge

**Failure.** Scratch transient (h5/ramp/ramp_tt.sp, ramp_ss_cold.sp, the equation asking
beyond the forward edge) with the forward edge amplifier's output G2B preset to VDDA while
clamped: after release VNW fell to 0.805 V at tt and 0.699 V at ss -40 C before the edge
amplifier caught it.

**Cause.** With G2B at VDDA the series forward driver is a switch, so the main driver pulls
the output down without bound; the edge amplifier (5 uA into 4 pF, about 1.25 V/us) needs
close to 1 us to bring G2B from VDDA to its operating point near 0.7 V.

**Fix.** G2B is held at VSS while clamped, like the other driver gates; the pull-down then
grows with G2B and the edge amplifier holds the output: lowest VNW 1.002 V (tt). The wake
still rises to 1.71 V first (pull-up on before the pull-down) and undershoots the final
1.015 V by 13 mV against 5 mV: open.
