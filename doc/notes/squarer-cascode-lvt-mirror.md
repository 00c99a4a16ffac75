# sw_square_n: cascoded subtraction with a low-Vt output mirror gives +15 to +89 nA (failed)

**Run.** Scratch variant nC of sw_square_n (variant nD of doc/notes/squarer-n-lvt-follower-span.md
plus nfet cascodes w=4 l=10 with gate at P on the sum copies MQA/MQB and the 2 IN copies
MR1/MR2, and the turn-round and output pfets changed to pfet_01v8_lvt w=2 l=4 for the
cascodes' headroom at ss, -40 C). Same DC sweep bench. Offset at x = 0: +15.5 nA (tt 27 C),
+50.2 nA (tt 125 C), +7.7 nA (ss -40 C), +89.0 nA (ff 125 C), against 5 nA.

**Cause.** The cascodes did what they were for (at ff, 125 C, x = 0: QA 0.681, NR 0.681,
T1 0.683, T2 0.683 V). But at x = 0 the output diode carries no current, so S1 rises to
within 0.24 V of VDDA (ff, 125 C: 1.655 V at 1.89 V), while the turn-round diode sits at a
VSD of 0.52 V; the low-Vt pfet at l = 4 um gives about 14 % less current at the lower VSD,
and that shortfall of 2 IN goes to the output diode (267 nA, a third of it at IOUT).

**Fix.** Not made. The turn-round copies need their VSD held at their diode's (a pedestal
in the output diode, or a pfet cascode biased from S2), and a regular-Vt pfet there leaves
no room for nfet cascodes at ss, -40 C (VSG 1.3 V at l = 4 um). Variant nD keeps the
uncascoded subtraction and regular pfets.
