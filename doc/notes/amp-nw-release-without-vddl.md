# n-well amplifier: release allowed during a VDDL outage; VDDL check too high at ss_cold

**Failure.** `signoff sim signoff/sumwell.toml range --corner tt` (cell of commit 538dd4f):
case 1 (VDDL first, VDDA slow, EN toggling, reset, VDDL outage and return with VDDA up) gave
a most forward VNW of 0.276 V (referred to VDDL = 1.4 V; at least 1.0 V), case 2 0.755 V.

**Cause.** The release path needs REL and "VDDA good" (NG low). NG comes from a detector in
the VDDL domain, so with VDDL absent NG is low, which reads "VDDA good", and the clamp gate
can be released while VDDL is down.

**Fix.** VLB, from VDDA: a 1 MOhm pull-up against an nMOS with its gate on VDDL. VLB high
opens a pMOS in series with the release path and pulls CGN low. First with an lvt nMOS over
an nMOS diode (a threshold of ~1 V at tt): the nw_wake deck at ss_cold then never released
(VNW 1.35 to 1.41 V held at the clamp: the threshold exceeded VDDL = 1.4 V). With one nMOS
threshold (~0.5 V at tt, ~0.7 V at ss -40 C): nw_wake releases at every corner. Range at tt
with the lvt-and-diode version (range_tt2, cases 1 to 3 before it was stopped): case 2 0.997 V,
case 3 1.007 V, case 1 still 0.271 V.

**Second failure.** The same range case 1 with the one-threshold VLB (range_tt3: 0.272 V;
case 1 alone with the amplifier's nodes recorded, a copy of range.sp's run deck not kept): at the
VDDL outage VLB clamps at once and VNW follows VDDL down and back up (0.68 V at VDDL 0.93 V);
REL stays high through the outage, so at VDDL ~0.7 V VLB let the release start, CGN rose, and
the forward edge, on VREFF still at 0.29 V (VREFF lags VDDL by ~0.15 us), pulled VNW down to
0.235 V while VDDL reached 1.4 V.

**Second fix.** VLB rises at once (XMVLU, pMOS from VDDA with its gate on VDDL: on under
~0.8 V of VDDL) and falls slowly (XMVL1 W/L 0.5/8 into XCVL 4 pF: ~0.5 us after VDDL is back),
so the release waits for VREFF. Result: range at tt in the block's report.

**Status.** The timing of a valid
VDDL (a few us before REL) belongs to the top's VDDL-good detector.
