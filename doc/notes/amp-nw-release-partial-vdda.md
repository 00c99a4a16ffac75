# n-well amplifier: clamp released by REL while VDDA was only partly up

**Failure.** Scratch transient (h5/cmp/ramp_first.sp, tt: VDDL 1.4 V, REL tied to VDDA,
VDDA 0 to 1.8 V in 1.5 us and back): the first cut's clamp released at VDDA = 1.06 V, and
VNW fell to 0.927 V on the falling ramp. With a VDDA-good comparator biased from sw_bias
(VDDA * 26/41 against VREFF) the clamp gate still followed VDDA down to 1.12 V and VNW dipped
to 0.953 V (h5/cmp/ramp_g2blow.sp).

**Cause.** The clamp gate was released by REL alone; REL comes from a level shifter whose
output follows a VDDA that is only partly up, and at VDDA near 1 V the amplifier cannot hold
the well. The second cut's comparator ran from VDDA and from sw_bias: as VDDA fell it lost its
own headroom and bias before it could say "not good", its VDDA divider node (~0.5 MOhm with
0.34 pF of gate) lagged by about 0.17 us, and its reference VREFF was itself moved by the
amplifier's pairs (amp-nw-vreff-kick.md).

**Fix.** The comparator runs from VDDL alone (VA = 7/11 VDDA, a 120 kOhm node, against VREFF;
its own ~2 uA reference from VDDL; lvt pMOS loads; rail-to-rail second stage): NG = VDDL below
VDDA = 1.595 V and whenever VDDA is absent. NG pulls the clamp gate CGN low (XMCK) and opens the
release path (XMOK). Scratch decks ramp/ramp_v9u_{tt,ss_cold,ff_hot}.sp: the
clamp releases at VDDA 1.68 / 1.68 / 1.67 V and re-clamps at 1.53 V on the way down; lowest VNW
1.0037 / 1.0035 / 1.0067 V at the pin (the undershoot at release and the moment of re-clamping;
amp-nw-clamp-gate-feedthrough.md).

**Status.** The fix is in cells/sw_amp_nw.spice. That cell lowers the DC loop gain at ff_hot
(65.4 against 67.0 dB) and misses the range row nwell_rbb at tt (1.460 V within the bench's
0.7 us reverse window): both are listed in signoff/pending.
