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

**Fix (not applied in this cell's layout round, which may not change the schematic's devices).**
Bring D2 to G2's level: run the load at the driver's current density (a load W/L near 20, so that
Vsg(XML2) is about Vsg(XMMAIN) plus the limit mirror's Vsd), or cascode the pair's drains so that
both see one voltage. Either changes the first stage's pole, its mismatch and the G2 preset (XMPRE,
XMPRD), so the design decks pw_loop, pw_wake and pw_edge (`benches/design/amp_pw.toml`) and the
match rows have to be rerun with it.
