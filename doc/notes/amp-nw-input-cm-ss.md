# n-well amplifier: input pair starved at ss -40 C (SP near 0.55 V)

**Failure.** Scratch loop deck (h5/run_loop_ss_cold, y = +0.05 V, 1 kOhm + 50 pF): main loop
crossover 87 kHz and loop gain 58 dB at ss -40 C, against 0.83 MHz and 68 to 70 dB at tt.

**Cause.** INP = SP follows the sensor: VSP = VDDL - |Vtp| is near 0.5 V at ss -40 C, so SP
is about 0.55 V, under the nfet_01v8 pair's Vgs there: the tail sits at 4 mV and carries a
fraction of its 20 uA. A pfet_01v8 pair (tried: W = 75, L = 2, body on its source) does not
fit either: pfet_01v8 |Vt| is about 1.0 V at tt for L from 0.35 to 4 um (scratch deck
h5/vt/vt.sp), so the tail had 0.05 V at tt.

**Tried.** An lvt pMOS pair from VDDA (pfet_01v8_lvt W = 75, L = 2, body on its tail, nMOS
mirror load W/L 22/4; its tail sits at SP + |Vgs|, about 1.3 V at ss -40 C, inside VDDA at every
corner; scratch copy v4, loop deck sw_loop_v4_tt): at tt the
mid-range loop gain fell from 69.9 to 66.3 dB and the crossover from 0.82 to 0.60 MHz (the
pMOS pair's lower gm at 10 uA), so it was not kept; the ss -40 C run was not made.

**Fix.** The lvt pMOS pair from VDDA with a 40 uA tail (four 10 uA units of XMB0's mirror)
and an nMOS mirror load sized so that G2A at balance is the main driver's gate level. Release
deck `signoff sim benches/design/amp_nw.toml nw_wake --corner ss_cold` (the main loop woken
inside the range, y = +50 mV): settled within 10 mV 1.31 us after EN; the reverse hold at 4.3
to 4.5 us 1.564 V (nwell_rbb, at least 1.55 V). Loop bench at tt: pm_nw_mid 74.7 deg, DC loop
gain 61.3 dB (69.8 dB with the nMOS pair and L = 2 pull-up units).

**Status.** In cells/sw_amp_nw.spice; the eq row with this pair is in the block's report.
