# n-well amplifier: forward edge moved with Vt and temperature (a throttle, not a comparison)

**Failure.** First cut of sw_amp_nw in the eq bench (signoff sim ... eq --corner ss_cold,
A1 = 5.09): VNW at the corner's own shift 0.975 V (0.963 V in the first cut's own runs),
below 1.000 V: 0.43 V of forward bias. The reverse edge sat at 1.531 V at ss -40 C.

**Cause.** Each edge was a current bound set by a pair whose two devices had unequal widths
(4.1x and 5x): the bound engaged gradually (about 0.75 mA/V) and its balance point was a
weak-inversion offset n*Ut*ln(ratio), which moves with temperature and Vt; the reverse
reference (VDDA + VDDL)/2 also moved with VDDA.

**Fix.** Each edge is its own amplifier with an equal pair (symmetric OTA, own Miller
capacitor to OUT) that takes the output stage over: the forward one drives a driver in series
with the main driver (the pull-down follows whichever asks less), the reverse one a driver in
parallel. Both compare against VREFF = 29/40 VDDL; the reverse one sees SENSE * 24/37, so its
edge is 1.565 V and follows VDDL only. Scratch loop decks (h5/run_loop_*): forward edge
1.0153 to 1.0156 V, reverse 1.5652 to 1.5656 V at tt, ss_cold and ff_hot.
