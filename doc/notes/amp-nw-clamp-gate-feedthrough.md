# n-well amplifier: re-clamping kicked VNW below 1.000 V

**Failure.** Scratch ramp decks ramp/ramp_v7_{tt,ss_cold}.sp (VDDA falling from
1.8 V, VNW held at its forward edge 1.010 V): at the moment the clamp came back (VDDA 1.54 V),
VNW at the pin dipped to 0.9999 V (tt) and 0.9966 V (ss_cold) for a few ns.

**Cause.** XMCK pulled the clamp gate CGN from 1.5 V to VSS in about 4 ns. The clamp (W = 50 um)
couples that edge through its gate-drain capacitance into OUT before its channel forms; with
the 1 kOhm to the 50 pF well, the displacement current (~17 uA) is a ~15 mV dip, and the
drivers' gates, preset by PDH at the same instant, add a kick through their Miller capacitors.

**Fix.** XMCK W/L 0.42/2 (CGN falls in about 20 ns) and XMPDP W/L 0.42/4 (PDH rises about 40 ns
after, once the clamp holds OUT). Lowest VNW at the pin 1.0037 / 1.0035 / 1.0067 V (tt / ss_cold /
ff_hot; ramp/ramp_v9u_*.sp). The margin to 1.000 V is 3.5 mV at ss_cold.

**Status.** The fix is in cells/sw_amp_nw.spice. That cell lowers the DC loop gain at ff_hot
(65.4 against 67.0 dB) and misses the range row nwell_rbb at tt (1.460 V within the bench's
0.7 us reverse window): both are listed in signoff/pending.
