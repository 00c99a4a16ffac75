# n-well amplifier: VREFF moved by the pairs' gates (edges off by up to 0.15 V for ~1 us)

**Failure.** Scratch ramp deck (ramp/dbg_nw_tt.sp, tt, VDDA 0 -> 1.8 V in 1.5 us):
VREFF, nominally 29/40 VDDL = 1.015 V, read 1.08 to 1.20 V during and after the ramp and 0.99 V
when the clamp let go; the forward and reverse edges follow VREFF, so the reverse edge sat at
about 1.79 V, and the VDDA-good comparator, comparing against VREFF, released 0.4 us late. An
amplifier-only transient (vt/vref_tr.sp) showed VREFF rising by 0.08 V while the
edge amplifiers' tails came up with VDDA; the DC operating point was exact (1.0150 V).

**Cause.** VREFF came from a 40-unit divider of 48.5 kOhm units (387 kOhm source) with 1 pF. The
two edge pairs' VREFF devices (80 um2 each, about 1.4 pF of gate with the comparator's) couple
their tails' moves into it: when the tails switch on or follow SENSE at about 1 V/us, the
injected charge needs several 0.9 us time constants to leave.

**Fix.** Units of 4.85 kOhm (w = 1, l = 15; 39 kOhm source, 7.2 uA from VDDL) and 4 pF on VREFF
(tau 0.2 us). The p-well amplifier's VREFF divider went to 9.7 kOhm units for the same reason.
Scratch decks ramp/ramp_v9u_*.sp: VREFF within a few mV of 1.015 V by the time
VNW reaches the edge. DC figures unchanged: eq n-well 15.47 / 19.69 / 15.93 mV (scratch runs
sw_eq_v9u_{tt,ss_cold,ff_hot}).

**Status.** The fix is in cells/sw_amp_nw.spice. That cell lowers the DC loop gain at ff_hot
(65.4 against 67.0 dB) and misses the range row nwell_rbb at tt (1.460 V within the bench's
0.7 us reverse window): both are listed in signoff/pending.
