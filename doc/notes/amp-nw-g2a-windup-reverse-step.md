# n-well amplifier: reverse step too slow after holding the forward edge

**Failure.** Whole-circuit range run at tt with the clamp and preset fixes
(so_range_tt_run1, `signoff sim signoff/sumwell.toml range --corner tt`):
highest VNW 1.150 V within 0.7 us of the references stepping beyond the reverse edge (1.55 V
needed). With round 2's cell the row read 1.699 V, because that cell had not yet reached the
forward edge when the step came (VNW 1.22 V at 2.9 us; now 1.0153 V).

**Cause.** While the forward edge holds, the main amplifier asks for more pull-down than the
forward driver allows, so its output G2A winds up to VDDA. After the step, G2A must slew back
from 1.8 V to below its operating point (20 uA into 7 pF, about 0.6 us) before the pull-up
can raise VNW.

**Fix.** XMG2L, a pfet_01v8 (W/L 4/1, body on G2A) from G2A to VSS with its gate at VSS: G2A
stops near 1.0 V. Loop at tt unchanged but for 0.1 dB of DC gain (69.80 against 69.91 dB,
sw_loop_v11_tt); eq n-well 15.48 mV at tt (sw_eq_v11_tt). With it the range row at tt
reads 1.460 V (so_range_tt): better, still short of 1.55 V; and at ff_hot the
ceiling costs 1.6 dB of DC loop gain (65.4 against 67.0 dB, sw_loop_v12_ff_hot).
Open: the ceiling is in cells/sw_amp_nw.spice, and the row is listed in signoff/pending.
