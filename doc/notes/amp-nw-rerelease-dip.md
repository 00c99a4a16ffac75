# n-well amplifier: VNW dips below 1.000 V when REL returns (open)

**Failure.** Scratch deck ramp/rel_*_tt.sp (REL low from 2.3 to 2.5 us with VDDA
up, the equation asking beyond the forward edge): 4.6 ns after REL returns, VNW at the pin falls
to 0.957 V (rel_v9u_tt.log) or 0.989 V with the G2A ceiling (rel_v12_tt.log); the 50 pF node
stays above 1.012 V. The first release on a VDDA ramp does not show it (ramp_v9u_*.log:
lowest VNW 1.0035 V).

**Cause.** Not established. The dip is a current of a few hundred uA through the 1 kOhm for a
few ns, as the clamp lets go with the pull-up (NDS, 16 pF) still off. A candidate: while
clamped, the presets tie G2A and G2B to NB, and the main and forward first stages (20 uA and
5 uA) then feed the NB diode (10 uA), raising NB and every current mirrored from it, the
preset pull-down included.

**Fix.** Open. To try: presets from their own diode (not NB), and the pull-up (XMPUO) released
a little before the clamp.

**Status.** The fix is in cells/sw_amp_nw.spice. That cell lowers the DC loop gain at ff_hot
(65.4 against 67.0 dB) and misses the range row nwell_rbb at tt (1.460 V within the bench's
0.7 us reverse window): both are listed in signoff/pending.
