# p-well amplifier: wrong-way dive at release and a slow tail in the wake (L7)

**Failure.** Design deck `benches/design/pw_wake.sp` (the p-well channel alone, BIAS_EN at 0.2 us,
REL at 0.52 us, 1 kOhm + 50 pF, tt, 27 C, own shift: final 0.356 to 0.359 V), each try run with
`signoff sim benches/design/amp_pw.toml pw_wake --corner tt`:

| try | lowest VPW after release | settled (from REL) |
|---|---|---|
| round-3 cell (amplifier off while clamped) | -0.298 V | 1.666 us (2.09 us in `wake` at tt) |
| kept biased while clamped (bias and limit mirror switched by VDDA-good only) | -0.319 V | 1.650 us |
| + G2 ceiling (pMOS at D2 + Vt) | -0.261 V | 1.578 us |
| + G2 preset to LD by an nMOS switch | -0.229 V | 1.545 us |
| G2 preset by a pMOS switch | -0.201 V | 1.518 us |
| + CF 0.2 pF instead of 0.29 pF | -0.220 V | 1.063 us |

**Cause.** Two things. (1) When the amplifier's tail comes on (BIAS_EN, or REL in the round-3 cell)
TAIL drops about 0.8 V and, through the 180 um2 pair's gate capacitance (body on TAIL), pulls SP and
SM down by 0.2 to 0.5 V; SP recovers through R1 || RF (about 0.1 to 0.15 us) and the sensor's VSN only
comes up 0.15 us after BIAS_EN, so at release the first stage still sees SP below SM and holds G2
high (driver off): the 120 uA sink then pulls the output down until the inputs settle. The nMOS preset
switch did not conduct (body at VNEG: Vt raised by VSB 1.46 V). (2) CF (0.29 pF across RF) was larger
than R1/RF times the capacitance at SM, so the feedback network had a pole-zero doublet near
(R1 || RF)(C_SM + CF): a tail of about 0.3 us that held the last 20 mV (without CF the tail went but
the phase margin fell to 47.5 deg and VPW overshot to 0.488 V).

**Fix so far.** Amplifier biased while clamped whenever VDDA is good; a 1 MOhm resistor holds TAIL
near its operating point while the bias is off; G2 held at the limit-mirror diode while clamped (pMOS
switch) and capped near D2 + |Vtp|; CF matched to the SM node (0.2 pF here; 0.1 pF in the cell now,
65 deg). The dive is smaller but not gone: its remaining cause is the input settling after BIAS_EN,
which the sequencer's 0.32 us between BIAS_EN and REL does not cover.
