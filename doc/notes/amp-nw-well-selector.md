# n-well amplifier: switched well NWX late or below VDDL at a change-over (L1, V4)

**Failure.** Design deck `signoff sim benches/design/amp_nw.toml nw_ramp --corner tt`, case a
(VDDL up, VDDA rising 0 to 1.8 V in 1.5 us), worst |NWX - max(VDDA, VDDL)| while
max(VDDA, VDDL) >= 1.0 V, each line a change of the comparator in cells/sw_amp_nw.spice:

| comparator | worst | trip points (VDDA - VDDL, slow triangle) |
|---|---|---|
| OTA with cross-coupled lvt loads (3/4 of the diode), 4 uA, 1.2 MOhm dividers, W/L 10/0.5 switches | 83 mV | +17 / +14 mV: 3 mV of hysteresis, 15 mV of offset |
| five-transistor OTA, hysteresis from a shorted divider segment | 62 mV | +15.7 / -15.0 mV |
| the same, 30 uA tail, W/L 80/0.35 switches | 52 mV | as above |
| the same, 50 kOhm divider units (68 kOhm at the pair's gate) | 40.6 mV | +17.2 / -13.9 mV |

Case c of the same deck (VDDA falling 1.2 V/us with VDDL up) then showed NWX falling to
0.93 V for a few ns at the change-over from VDDA to VDDL.

**Cause.** The cross-coupled loads gave almost no hysteresis with a single-ended second stage,
whose own trip set the offset. On a 1.2 V/us VDDA the divider's RC lag (272 kOhm at the gate)
and the comparator's gm-limited delay (~20 ns) add ~25 mV to the 15 mV trip; the NWX load
(comparator and the pull-up reference, ~30 uA) through ~1 kOhm switches took NWX 10 to 35 mV
under VDDL. At a change-over the gate of XMSWL followed SWA through a minimum inverter into
~0.25 pF: both switches were off for ~30 ns while the well's load pulled NWX down.

**Fix.** Hysteresis by ratio (XRWH, 0.257 of a unit, shorted by XMWH while VDDL is selected),
low-impedance dividers, a matched second stage, wide switches, and skewed switch drivers
(strong pull-down, weak pull-up: each switch turns on fast and off slowly). Case c's
change-over with the skewed drivers: see the block's report (run after this note).

**Status.** In cells/sw_amp_nw.spice. The error during a simultaneous 0.3 us ramp of both
supplies (case c before 0.4 us: up to 0.25 V while max(VDDA, VDDL) < 1.40 V) remains: below
about 1 V of NWX the comparator has no supply, and the start-up pair XMWA/XMWB conducts only
where the supplies differ by |Vtp| of pfet_01v8_lvt.

**Later runs.** Skewed drivers first as a W/L 0.5/0.5 pull-up: at ss_cold SWA stuck at 0.3 V and NWX
followed a falling VDDA down to 0.95 V (`nw_ramp --corner ss_cold`); the pull-up is W/L 1/0.15 again
with a W/L 4/0.15 pull-down. With that, case c at tt still fell to 1.03 V for ~5 ns at the change-over
(NWX bare, ~70 uA of load), so XCNWX (~5 pF) holds it: `nw_ramp` at tt / ss_cold / ff_hot then gives
worst |NWX - max| of 39.7 / 42.0 / 33.3 mV in case a (VDDA slow, VDDL up) and 12.8 / 30.6 / 8.5 mV in
case b (VDDA first), from max(VDDA, VDDL) >= 1.0 V; case c's change-over 71.5 mV at ff_hot. The cap
slows NWX where neither the comparator nor the start-up pair acts: in case c's simultaneous 0.3 us
ramp NWX lags by up to 0.63 V (tt) and 0.79 V (ss_cold) while max(VDDA, VDDL) is under ~1.4 to
1.6 V. Open: a start-up path for equal ramps that never conducts towards the lower supply.
