# n-well amplifier: the reverse edge pulls VNW against the clamp while VDDL returns

**Failure.** `signoff sim signoff/sumwell.toml range --corner tt` (the power-trimmed cell of
power-budget-after-amplifier-fixes.md): most forward VNW 0.849 V referred to VDDL = 1.4 V (at
least 1.0 V: nwell_fbb), in case 1 at 5.2 us, the end of VDDL's return from 0 V in 0.3 us with
VDDA up and RST_N high (design review V3). The 50 pF node lagged VDDL by 0.55 V there and
climbed at only ~3 V/us with the clamp's pMOS fully on.

**Cause.** Read from case 1 run alone with the amplifier's nodes written (a scratch copy of
benches/range.sp with `foreach case 1` and a wrdata line; not kept): the isowell level shifter
holds BIAS_EN through the outage, so the amplifier stays biased while clamped, and its reverse
edge amplifier compares SENSE * 24/37 with VREFF, a VDDL divider that is 0 V during the outage
and lags VDDL's return. It reads the output as far above the reverse edge and drives G2C high:
the reverse driver XMRD (W/L 40) pulls OUT down against the clamp. The floor follower bounds
G2C only from below.

**Fix.** XMSGC ties G2C to its floor VFR while clamped (PDH high), as XMSGA and XMSGB preset
G2A and G2B; at release G2C already sits at the floor that L3's fix wants. Same scratch run:
the return no longer sets the figure (case 1's most forward VNW 0.930 V, at 4.25 us: the
own-shift wake dip at the pin of amp-nw-own-wake-dip.md).

**Status.** In cells/sw_amp_nw.spice; nwell_fbb is still missed on the wake dip.
