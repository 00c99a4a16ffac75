# n-well amplifier: presets not settled when the clamp lets go (wake bump, slow inside wake)

**Failure.** `signoff sim signoff/sumwell.toml wake --corner tt` on the cell of commit aad590e
(the 50 pF node read from wake_2.csv and wake_3.csv against the steady twin): the wake inside
the range (y = +50 mV) took 2.09 us from EN and the reverse-ask wake had not settled at 2.5 us;
VNW rose to 1.448 V and 1.603 V after the release. The release deck
`signoff sim benches/design/amp_nw.toml nw_wake --corner tt` (the same channel, REL at
0.52 us) gave 2.11 us and 2.32 us, and 1.479 V and 1.612 V.

**Cause.** sw_bias answers BIAS_EN only ~0.14 us later, which leaves ~0.18 us of the
sequencer's 0.32 us before REL. In that time (nodes read from the deck's records):
- the pull-up gate NDS (11 units of W/L 80/2, ~17 pF) was still at 1.60 V: XMUR's 10 uA needs
  about 1.4 us to bring it to its 0.72 V level, so the pull-up came on over 0.5 us after REL;
- NB was loaded through XMSGB by G2B and its 4 pF Miller capacitor and reached 0.39 V of its
  0.63 V, so the G2B preset bounded the pull-down near 40 uA; with the 5 uA forward-edge tail
  into 4 pF, G2B then rose at ~0.8 V/us and held the pull-down back for ~1 us;
- G2A (preset on D2, 7 pF of Miller capacitor) was still rising.
VNW first fell, then rose as the pull-up came on against the bounded pull-down, then fell slowly.

**Fix.** Pull-up units W/L 20/1 (2.5 pF on NDS) with a 20 uA reference in two diode units;
NB from 20 uA; G2B preset from its own diode NBB (20 uA, W/L 7: XMLIM bounded at ~115 uA, the
pull-up's 110 uA); forward-edge tail 40 uA into 1 pF; the release itself slowed (XRCGR 200 kOhm
and XCGN 0.5 pF on CGN, ~0.16 us; the clamp path XMCR/XMCK acts on CGN directly, so clamping
stays fast). Same deck at tt: inside 1.25 us, reverse 0.66 us, own 0.87 us from EN; highest VNW
1.574 V. Tried on the way (same deck, tt): the presets fixed but the release at REL itself
(commit 538dd4f's parent cell, before XRCGR): VNW still stepped up 0.1 V at REL (1.533 V in the
own case), since NBB and G2A were still rising; a 60 uA NBB with G2A preset on it as well did
not change that step (1.533 V).

**Status.** In cells/sw_amp_nw.spice. The full wake and range benches at tt are in the report
of this block; the presets still depend on sw_bias settling within the sequencer's N_BIAS
(8 cycles), with ~0.1 us to spare at tt.
