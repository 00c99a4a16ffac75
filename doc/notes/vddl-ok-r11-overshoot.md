# VDDL-good detector: 1.8 V devices above 1.95 V on fast edges at ff_hot (R11)

**Failure.** Design deck `benches/design/pw_r11.sp` at ff_hot (VDDA 1.89 V, VNEG -0.84 V;
`signoff sim benches/design/amp_pw.toml pw_r11 --corner ff_hot`), the largest difference between
any two terminals of each 1.8 V device over supply ramps, wake, clamp and a VDDL outage: in the first
sw_vddl_ok, XMAN1 (the NAND's upper nMOS, REL on its gate) saw 2.25 V at 5.03 us and the output
inverter 2.01 to 2.06 V, with the deck's enables stepped in zero time; with 1 ns edges on the enables
(as the level shifters give them) XMAN1 still saw 2.25 V and the RELQ inverter 2.01 V.

**Cause.** When the outage drops OK in a few ns, the NAND's middle node NA (OK on the lower device)
floated and was pulled below VSS through the overlap capacitance while REL held the upper gate at
VDDA; the output nodes of the fast inverters overshot VDDA or VSS by about 0.1 V through the next
gate's overlap capacitance (nodes of a few fF).

**Fix.** OK on the upper NAND device and REL on the lower (NA stays tied to VSS while OK falls), and
about 50 fF of MIM capacitance on TQ, OK, RGB and RELQ: the highest difference is 1.9175 V (XND and
the DO inverter, at the outage), the rest at most 1.90 V; the detector still falls 33 to 49 ns after
VDDL starts to fall (vddl_ok deck, three corners), and the power-on delay is 1.44 / 1.99 / 2.95 us
at ff_hot / tt / ss_cold (1.42 / 1.94 / 2.75 us on the tree before this fix; the vddl_ok deck on each).
