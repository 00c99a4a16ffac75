# VDDL-good detector: power-on delay too long at ss, -40 C

**Failure.** Design deck `benches/design/vddl_ok.sp` (`signoff sim benches/design/amp_pw.toml
vddl_ok --corner ss_cold`), first cut of sw_vddl_ok (delay node charged by a W/L 1/8 copy of the
~2 uA bias into 1.0 pF): RELQ did not rise within the 3.5 us that the deck leaves between VDDL's
return and its next outage (the measures found nothing); T charged at 0.14 V/us against the first
inverter's threshold near 0.9 V. With 1.9 pF the delay was 5.6 us even at tt.

**Cause.** The bias comes from a resistor into a pMOS diode, so its current falls with VDDA and
with the diode's Vsg at ss, -40 C (about 1.1 uA there against 2 uA at tt), and the delay goes as
C/I.

**Fix.** W/L 1/5 and 1.0 pF: power-on delay 2.75 / 1.94 / 1.42 us at ss_cold / tt / ff_hot,
RELQ falling 44 / 37 / 31 ns after VDDL starts to fall, threshold on a slow ramp 1.11 / 1.17 /
1.24 V, 4.7 / 5.8 / 7.8 uA from VDDA.
