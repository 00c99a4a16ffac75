# n-well amplifier: clamp released by REL while VDDA was only partly up

**Failure.** Scratch transient (h5/cmp/ramp_first.sp, tt: VDDL 1.4 V, REL tied to VDDA,
VDDA 0 to 1.8 V in 1.5 us and back): the first cut's clamp released at VDDA = 1.06 V, and
VNW fell to 0.927 V on the falling ramp.

**Cause.** The clamp gate was released by REL alone; REL comes from a level shifter whose
output follows a VDDA that is only partly up, and at VDDA near 1 V the amplifier cannot hold
the well.

**Fix.** Release needs REL = 1 in series with a VDDA-good comparator (VDDA * 26/41 against
VREFF: 1.60 V at VDDL 1.4 V); without bias its output defaults to not good, and REL = 0 or
VDDA not good pull the clamp gate low actively. In the same deck the clamp now releases only
with VDDA at 1.8 V. Still open: on the falling ramp the clamp gate followed VDDA down to
1.12 V and VNW dipped to 0.953 V (h5/cmp/ramp_g2blow.sp): the comparator's "not good" path
does not act in time; see the amplifier's report.
