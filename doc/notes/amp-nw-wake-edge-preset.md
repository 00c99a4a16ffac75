# n-well amplifier: wake from the clamp dives through the forward edge, or rises first

**Failure.** Scratch transient (h5/ramp/ramp_tt.sp, ramp_ss_cold.sp, the equation asking
beyond the forward edge) with the forward edge amplifier's output G2B preset to VDDA while
clamped: after release VNW fell to 0.805 V at tt and 0.699 V at ss -40 C before the edge
amplifier caught it. With G2B (and G2A) held at VSS instead, VNW first rose to 1.70 V (the
pull-up on before any pull-down; ramp/dbg2_tt.sp) and the wake took 2.5 us.

**Cause.** With G2B at VDDA the series forward driver is a switch, so the main driver pulls
the output down without bound; the edge amplifier (5 uA into 4 pF, about 1.25 V/us) needs
close to 1 us to bring G2B from VDDA to its operating point near 0.7 V. With G2B at VSS the
same slew holds the pull-down off for about 0.4 us while the 110 uA pull-up runs. The bias was
also off while REL = 0 (XMSB), so NB and the tails only started at release.

**Fix.** While clamped, G2A and G2B are tied to NB (the nMOS reference, ~0.63 V): the main
driver near 60 uA and the forward driver a ~40 uA bound, under the 110 uA pull-up, so no dive
and the pull-down is ready at release; the bias stays on from BIAS_EN (XMSB removed), so NB is
settled during the sequencer's 0.43 us before release. Scratch decks ramp/
ramp_v9u_*.sp: highest VNW after release 1.420 / 1.491 / 1.404 V (tt / ss_cold / ff_hot), lowest
1.0037 / 1.0035 / 1.0067 V. The wake time is in the amplifier's report (wake bench).

**Status.** The fix is in cells/sw_amp_nw.spice. That cell lowers the DC loop gain at ff_hot
(65.4 against 67.0 dB) and misses the range row nwell_rbb at tt (1.460 V within the bench's
0.7 us reverse window): both are listed in signoff/pending.
