# n-well amplifier: own-shift wake dips under the forward edge at the pin

**Failure.** `signoff sim benches/design/amp_nw.toml nw_wake` (case o: the corner's own
shift, which asks beyond the forward edge at tt and ss_cold), lowest VNW at the pin after REL
(the bound is VDDL - 0.4 V = 1.000 V), each line a change of cells/sw_amp_nw.spice on the way:

| forward-edge tail, XCCB, G2B ceiling | tt | ss_cold |
|---|---|---|
| 5 uA, 4 pF, none (commit aad590e) | 1.002 V (wake 1.40 us) | not run |
| 20 uA, 4 pF, none | 0.891 V | not run |
| 20 uA, 4 pF, pfet_01v8 W/L 4/1 | 0.918 V | not run |
| 40 uA, 2 pF, pfet_01v8 W/L 4/1, slow release | 0.953 V | not run |
| 40 uA, 1 pF, pfet_01v8 W/L 4/1 | 0.969 V | not run |
| 40 uA, 1 pF, pfet_01v8 W/L 40/0.35 | 0.999 V | not run |
| 40 uA, 1 pF, pfet_01v8 W/L 100/0.35 | 1.006 V | 0.991 V |
| the same, reverse tail 10 uA, G2B preset 10 uA (power) | 1.001 V | 0.969 V |
| the same with pfet_01v8 W/L 4/1 (kept) | 0.967 V | not run |

Ceilings of pfet_01v8_lvt (W = 0.42 to 4, L = 1) left the dip at 0.936 to 1.056 V but moved the
forward edge itself to 1.027 to 1.058 V at tt (their leakage at G2B's operating point takes
the edge amplifier's output current), so none was kept.

**Cause.** At the pin VNW is the 50 pF node less 1 kOhm times the net current. The output comes
down from VDDL at ~1.8 V/us (~90 uA net), so the pin reaches the edge while the node is still
~90 mV above it, and the edge amplifier must cut the pull-down to the pull-up's 110 uA within
the ~10 ns the pin takes to fall 15 mV. Its output G2B has to come down from its ceiling to its
operating point (~0.72 V) with the small input it sees in that instant (gm-limited, not
slew-limited). A lower ceiling and less Miller capacitance shorten that; a ceiling closer than
~0.3 V to the operating point leaks.

The W/L 100/0.35 ceiling (~1.1 V at tt) sits at G2B's own level at ff 125 C (~0.7 V), so XMLIM
no longer switches inside the range there: `signoff sim signoff/sumwell.toml eq --corner
ff_hot` gave eq_nwell 63.0 mV (at most 30), against 15.3 mV with W/L 4/1.

**Fix.** Open (0.967 V at tt with the kept W/L 4/1). To try: a descent bounded near the edge (the main driver's
current limited to the pull-up's plus ~20 uA while SENSE is within ~0.1 V of VREFF), or a
replica-set G2B ceiling that does not leak.

**Status.** Kept: 40 uA, 1 pF, W/L 4/1. The wake_mm row (30 mismatch samples, typical)
was not run with this cell.
