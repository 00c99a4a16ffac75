# sw_amp_pw layout: the input pair's dummy fingers seen by LVS

**Failure.** First section of `layout/sw_amp_pw.py` (NB and BIAS mirrors, the input pair's 2 x 2
common centroid, the load mirror), LVS by `signoff run` on those devices alone: "nfet_g5v0d10v5: 6 in
the layout, 5 in the schematic (parallel ones as one); in the layout, port VNEG also has 1
nfet_g5v0d10v5 gate", and the net TAIL unmatched. The script of that attempt was not committed.

**Cause.** Each row of the pair ends in a dummy finger whose source and drain are both on TAIL; its
gate was on VNEG (off). LVS drops a dummy only when all its terminals are on one net, so the four
dummies stood as one extra device between TAIL and VNEG, which the schematic does not have.

**Fix.** The dummy fingers' gates are on TAIL too (gate, source, drain and body on one net, no
current): LVS drops them and matches; the schematic stays as it is. The resistor arrays' dummy units
(both heads on VSS) are dropped the same way.
