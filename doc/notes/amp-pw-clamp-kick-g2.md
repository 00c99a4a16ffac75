# p-well amplifier: clamping on REL_N kicked VPW up through the Miller capacitor

**Failure.** Scratch deck ramp/rel_*_tt.sp (the ramp deck with REL taken low
from 2.3 to 2.5 us, VDDA up): when REL_N rose, VPW at the pin jumped from 0.370 to 0.525 V with
round 2's cell (rel_base_tt.log) and from 0.309 to 0.332 V with the fast clamp driver
(rel_v9u_tt.log); in the whole-circuit range run at tt (EN falling at 3.0 us) VPW reached
0.40006 V at the pin (so_range_tt_run1).

**Cause.** While clamped, XMSG2 pulled G2 to VDDA: G2 steps about 2.2 V (from about -0.44 V),
and CC (3.7 pF, through RZ) couples that step into OUT before the clamp's channel holds it.
Slowing the clamp gate instead (XMCGP W/L 1/2, scratch copy v11) made it worse:
0.436 V (rel_v11_tt.log).

**Fix.** The pull-up is switched off at the limit mirror instead (XMSLD pulls LD to VDDA; LD has
no capacitor to OUT), and G2 is left alone. rel_v12_tt.log: VPW 0.3633 -> 0.3656 V (+2.3 mV).
