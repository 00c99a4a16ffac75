# p-well amplifier: clamp released while VDDA is only partly up

**Failure.** Scratch transient /work/scratch/h4/ramp/ramp_*.sp (VDDL and VNEG up, REL_N at
VNEG asking for release, the equation far beyond the forward edge, VDDA ramped 0 -> corner
value in 1.5 us, held 0.5 us, ramped down in 1.5 us): with the first cut's release path the
clamp let go as soon as REL_N reached a pMOS gate, and on the way down VPW reached 0.486 V (tt)
before the clamp came back.

**Cause.** The release path (XMREL from VDDA to REL) conducts at any VDDA above one pMOS
threshold; below about 1.3 V (tt) the reverse limiter's tail and the sink collapse while the
floor and the driver still pull up, so the output rises past the forward edge.

**Fix (partial).** A VDDA-good detector in series with the release path: XMDP, a g5v0 pMOS
with its gate at 2/7 VDDL, turns on XMDET, which opens XMOK. Release now at VDDA 1.34 V (tt),
1.53 V (ss_cold), 1.09 V (ff_hot) on the way up, but the detector's 1 MOhm nodes let it
re-clamp only at 1.08 / 1.31 / 0.77 V on the way down, and VPW still peaks at 0.491 / 0.458 /
0.465 V (decks /work/scratch/h4/ramp/ramp3_*.sp, logs ramp4_*.log). Still open: a faster
detector with a threshold above the limiters' headroom at every corner (VDDA against VDDL + 0.2 V).
