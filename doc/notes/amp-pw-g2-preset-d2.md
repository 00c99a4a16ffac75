# p-well amplifier: G2 preset at the limit-mirror diode still dived at release (L7)

**Failure.** Design deck `benches/design/pw_wake.sp` (`signoff sim benches/design/amp_pw.toml
pw_wake --corner tt`), G2 tied to LD by XMPRE while clamped: G2 sat at 1.12 V at release against
0.61 V in operation, the driver was nearly off, and the 120 uA sink pulled VPW to -0.218 V at the
50 pF node before it rose (settled 1.06 us after REL).

**Cause.** While clamped the first stage is open-loop and pushes up to its 20 uA tail into G2; through
XMPRE that current went into LD, whose only return is the limiter pair, so LD (and G2 with it) rose
to 1.09 V. LD's level while clamped is also the fully steered bound (SENSE = 0), not the balance.

**Fix.** XMPRE ties G2 to D2 instead: both load halves then run as diodes at half the tail each,
whatever the inputs, so G2 sits near the load diode's level (0.3 to 0.5 V at release, 0.61 V in
operation at tt) and the driver's current is near the sink's at release. pw_wake: lowest VPW after
release +0.0017 V, settled 0.88 us after REL (0.90 us with CF 0.1 pF), highest 0.374 V.

**Still short.** The rise after release is linear settling, not slew: about 1.3 V/us at its steepest,
with a time constant near C_C / (gm1 x beta) plus CF x (R1 || RF) / beta (about 0.2 us). The
first stage saturates (and the 5.4 V/us of 20 uA into 3.7 pF or the output stage's 4 V/us up / 2 V/us
down appear) only for steps beyond about 0.45 V. CF 0 gave 1.16 V/us and a 0.43 V overshoot
(phase margin 37 deg in `loop`); CF 0.2 pF 1.33 V/us with a 0.3 us tail.

**Second failure: the preset's pMOS switch open at ss -40 C.** Whole-circuit wake at ss_cold (the
inside case, x = +50 mV): VPW dived to -0.185 V after release, settled 1.55 us from EN. Reproduced
alone in `benches/design/pw_wake_in.sp` (`signoff sim benches/design/amp_pw.toml pw_wake_in --corner
ss_cold`): lowest -0.189 V, settled 1.13 us from REL. G2 sat at 0.65 V at release against 0.31 V in
operation and D2 at 0.05 V: XMPRE (pMOS, body at VDDA, Vsb about 1.1 V) did not conduct with its
gate at VNEG, so G2 was not tied to D2. The replica preset (XMPRS, XMPRD: G2 at the driver's Vsg for
its 100 uA, W/L 36 beside the two load halves) had already removed the wrong-way start at ff_hot
(own shift: the output no longer rose first).

**Fix.** An nMOS half XMPRN (gate CGA, body on D2 in its own p-well) beside XMPRE. pw_wake_in at
ss_cold: lowest -0.023 V, settled 1.03 us from REL (what remains is SP settling after BIAS_EN).
pw_wake / pw_wake_in, settled from REL: tt 0.61 / 1.00 us, ff_hot 1.12 / 1.22 us; at ff_hot (own
shift, final -0.236 V) the well still passes its final value by 0.13 V on the way down (the first
stage saturated, G2 at 1.14 V with the driver off, returns late).

**Later.** With the load mirror at the driver's density (W/L 20 at 10 uA, doc/notes/amp-pw-systematic-offset.md)
the two load diodes alone set G2 to the driver's balance, and the replica XMPRS, XMPRD was taken out;
XMPRE and XMPRN remain. The whole-circuit wake on that cell (`signoff sim signoff/sumwell.toml wake
--schematic --corner C`): wake_pwell 1.51 / 1.44 / 1.68 us (tt / ss_cold / ff_hot).
