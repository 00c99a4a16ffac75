# n-well amplifier: power over the budget after the wake fixes

**Failure.** `signoff sim signoff/sumwell.toml power --corner tt`: total_mw 1.661 mW (at most
1.5) with the cell of commit 538dd4f (forward-edge tail 40 uA, reverse-edge tail 20 uA, G2B
preset diode 20 uA, switched-well comparator ~50 uA from NWX, NB and the pull-up reference
20 uA each).

**Cause.** The wake and edge fixes (doc/notes/amp-nw-release-presets-unsettled.md,
amp-nw-own-wake-dip.md) added about 180 uA from VDDA to this block.

**Fix.** Reverse-edge tail 10 uA (its floor follower then sources 10 uA), G2B preset diode
10 uA, switched-well comparator at a quarter of its current (pair tail ~6 uA, dividers of
100 kOhm units). A forward-edge tail of 20 uA into 0.5 pF as well gave 1.520 mW but an inside
wake of 2.13 us at ff_hot (nw_wake deck), so it stays at 40 uA into 1 pF (1.79 us). Same bench:
1.488 mW.

**Status.** In cells/sw_amp_nw.spice; 12 uW of margin at tt.
