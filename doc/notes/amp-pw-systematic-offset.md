# p-well amplifier: systematic offset over its 3 mV budget

**Failure.** Row amp_pw_offset of `signoff/sw_amp_pw.toml` (bench `benches/sw_amp_pw_offset.sp`:
the amplifier closed through sw_net_pw, VSN and VTN0 through 1 kOhm, 1 kOhm + 50 pF load, output at
-0.3, 0 and +0.3 V), on the extracted drawn cell (`signoff sim signoff/sw_amp_pw.toml amp_pw
--corner C`): largest |v(SP) - v(SM)| 682 / 915 / 1460 uV at ss_cold / tt / ff_hot, i.e. 4.48 /
6.01 / 9.58 mV at the output (noise gain 1 + A1 = 6.57), against the architecture's 3 mV for the
amplifier (Budgets, Accuracy). The offset alone (output at DV = 0) is 4.34 / 5.66 / 8.30 mV. The
schematic gives the same within 0.1 mV (`--schematic`: 4.62 / 6.07 / 9.57 mV), so the layout adds
nothing measurable; the miss is the circuit's.

**Cause.** The first stage's two drains do not sit at one voltage: at DV = 0, G2 = 0.384 / 0.619 /
0.905 V and D2 = 0.057 / 0.225 / 0.421 V (same runs), 0.33 to 0.48 V apart. D2 is one load-diode
Vsg below VDDA (XML2, W/L 2 at about 10 uA, 5 uA a square); G2 is the driver's Vsg (XMMAIN, W/L 200
at about 100 uA, 0.5 uA a square) plus the limit mirror's drop below VDDA. The pair's and the load
mirror's output conductance turn that drain difference into a current imbalance that the loop cancels
with an input offset; it grows with temperature and at ff, where the conductances are largest.

**Fix.** D2 brought to G2's level by running the load at the driver's current density: the load
mirror XML1/XML2 goes from w=16 l=8 (W/L 2) to w=80 l=4 (W/L 20 at about 10 uA, 0.5 uA a square as
in XMMAIN), 320 um2 each for matching (`cells/sw_amp_pw.spice`). With the two load diodes at the
driver's density, the clamped G2 preset needs no replica: XMPRE (and XMPRN) tie G2 to D2 and the
whole tail flows into XML1 and XML2, so XMPRS and XMPRD are removed. In `layout/sw_amp_pw.py` the
load mirror is 16 fingers of 10 / 4, eight a device, interdigitated A B B A twice (drain stripes
D2 G2 G2 D2 D2 G2 G2 D2, sources on VDDA shared) in the band of the pMOS mirrors beside the BIAS
mirror; XMPRD leaves the driver's row and XMPRS the row of pMOS switches. The band grows from 7.7 to
12.7 um high; the cell is 181.1 x 479.1 um, 86 761 um2 (86 416 before).

**Status.** `signoff run signoff/sw_amp_pw.toml` on that layout (2026-12-23, 06:00 UTC): SIGNOFF
PASS. DRC clean in the kit's KLayout deck (one thread) and in Magic, LVS 161 devices and 10 ports
match, extraction 5825 fF of wiring. Row amp_pw_offset on the extracted cell: 0.805 / 0.589 /
2.092 mV at tt / ss_cold / ff_hot against 3 mV; at DV = 0, G2 = 0.619 / 0.384 / 0.906 V and
D2 = 0.627 / 0.405 / 0.889 V (same runs), within 21 mV of each other. The schematic
(`signoff sim signoff/sw_amp_pw.toml amp_pw --corner C --schematic`, same session) gives 0.810 /
0.551 / 2.094 mV. Not rerun in this round: the design decks pw_loop, pw_wake and pw_edge
(`benches/design/amp_pw.toml`) and the match rows of `signoff/sumwell.toml`, which the new load's
pole, mismatch and G2 preset change.
