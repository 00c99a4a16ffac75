# The 0.4 stretch spread lies beyond what the output ranges allow

**Miss.** spread_stretch (at most 0.4, a stretch row): 0.654 to 0.658 at the three supply corners
at 125 C (`signoff run signoff/sumwell.toml`, spread bench), while spread (at most 0.6666) is met.

**Bound, from a run.** `make spread-edges` (runs/spread_edges.md: `signoff sim
benches/records.toml spread_edges --corner C --at temp=125`, benches/spread.py --edges) runs the
same ring at ss with both wells held by bench sources at their forward edges (VPW +0.4 V, VNW
VDDL - 0.4 V) and at ff at their reverse edges (VPW -0.5 V, VNW VDDL + 0.15 V): 267.2 MHz and
320.9 MHz against 222.9 / 287.3 / 345.5 MHz at the rails (ss / tt / ff). The ratio with those
in place of sumwell's wells, edge_ratio, is 0.4376 at each supply corner (the ring runs on
VDDL, which the supply corners do not move). No controller whose wells stay inside the output
ranges reaches 0.4: the n-well may go only 0.15 V into reverse (design review R10), and the
p-well's 0.4 V of forward bias lifts the slow ring by 20 % where the reverse edges slow the
fast ring by 7 %.

**Where sumwell stands.** 0.654 to 0.658: its law asks for less than the edges at these
processes (the wells settle at VPW +0.19 V / VNW 1.085 V at ss and -0.235 V / 1.56 V at ff,
the n-well at its reverse edge), as the fitted body-effect law gives them.

**Status.** The stretch row stays printed as missed; it gates nothing.
