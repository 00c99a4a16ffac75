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

**Status.** Case 1 is open: the deck build/dbg_r1 (range.sp's case 1 alone with the amplifier's
nodes recorded) is not kept; what it showed is in the block's report. The timing of a valid
VDDL (a few us before REL) belongs to the top's VDDL-good detector.
