# Whole circuit at ff_hot: 1.8 V devices above 1.95 V in the range cases (R11)

**Failure.** `make r11` (its run of the tree of commit 8b53209; runs/r11.md now holds the run after the fix below) checks every 1.8 V device
of the whole circuit (393 of them: the p-well core as its extraction, the rest schematic, the
level shifters as the kit's cells; the sequencer left out). It looks at the range bench's four
cases at ff_hot (VDDA 1.89 V, VNEG -0.84 V, 125 C). The largest difference across any two
terminals is **2.501 V**, against 1.95 V; 30 devices are above 1.95 V. Node voltages around
those instants come from the design deck `benches/design/r11_probe.sp`
(`signoff sim benches/design/r11.toml r11_probe --corner ff_hot`), which runs the range bench's
circuit and stimulus at cases 4 and 1.

| where | device(s) | largest | case, instant | nodes then |
|---|---|---|---|---|
| sw_amp_nw, main input pair | XMI1 (lvt, W/L 75/2) | 2.501 V gate to drain | 4 (reverse hold), 0.354 us | INP = SP 2.524 V, G2A 0.023 V, TAIL 1.598 V |
| sw_amp_nw, forward-edge pair | XMF1 | 2.045 V drain to body | 4, 0.392 us | FA 2.045 V (above VDDA), FT 0.79 V |
| kit level shifter of REL | X8, X10, X17, X18 (nMOS, gate A) | 2.030 V | 1 (events), 4.525 us | A = REL_L -0.140 V, a_714_47# 1.890 V |
| sw_amp_nw, REL inverter | XMIRP, XMIRN | 2.000 V | 1, 6.600 us | REL (= RELQ) 1.940 V, RELB -0.060 V |
| sw_amp_nw, clamp switches | XMPDP, XMPDN, XMSGA/B/C | 1.972 V | 2 (VDDA first), 1.182 us | PDH 1.972 V |
| sw_square_n (extracted) | X66 (pMOS, drain IOUT) | 1.969 V | 2, 0.295 us | IOUT -0.110 V, VDDA 1.860 V |
| sw_amp_nw | XMCR, XMR1, XMR2, XMF2, XMFPA2, XMOK | 1.951 to 1.965 V | 2 and 4, 0.4 to 1.2 us | RELB, RA, RB, FB, FA, CGR beyond a rail by 50 to 75 mV |
| sw_bias | XM6 | 1.962 V | 2, 1.063 us (4, 0.263 us) | PG 1.962 V (above VDDA) |
| sw_sense_n | XS1..XS9 | 1.951 V | 4, 0.326 us | VSN -0.061 V |

The blocks' worst devices below the limit: sw_square_p 1.921 V, sw_vddl_ok 1.944 V, sw_sense_p
1.780 V, sw_amp_pw 1.433 V. sw_lvl_neg and the networks have no 1.8 V device.

**Cause, as far as the waveforms show.**
- *sw_amp_nw's input pair (2.50 V), case 4.* The probe shows what happens before the bias comes on.
  The n-well sensor has no sink current, so VSP rests at VDDL (1.398 V) and SP with it (1.398 V).
  SM is at 0.505 V. The first stage's TAIL is at 0.260 V. BIAS_EN rises at about 0.25 us. Nothing
  moves until 0.32 us; then TAIL rises 1.34 V in about 35 ns (0.249 V at 0.320 us, 1.593 V at
  0.354 us). SP rises with it by 1.13 V, to 2.522 V. SM rises by 0.81 V to 1.309 V, and VSP by
  0.38 V to 1.775 V, through R1. G2A stays at 0.022 V. The input devices have their body on their
  own tail. So the likely path is their gate capacitance to the channel and well (two W/L 75/2
  devices): it lifts the gates with the tail. The gates' only discharge path is the network's
  resistors, and through it SP falls back to 0.995 V by 0.5 us. In cases 1 to 3, SP peaks at only
  1.52 to 1.65 V. These figures do not show why case 4's start (steady supplies, bias coming on at
  full VDDA) gives the larger step.
- *The kit level shifter (2.03 V), case 1, VDDL outage.* REL_L is the sequencer's REL output, low
  at 4.40 us. When VDDL falls from 1.4 V to 0 between 4.40 and 4.50 us, REL_L goes
  below VSS: -0.053 V at 4.48 us, -0.136 V at 4.50 us, -0.140 V at 4.525 us. It stays near
  -0.136 V at 4.60 us. Meanwhile the shifter's inner node a_714_47# stays at VDDA (1.890 V). The
  sequencer's output is undriven while VDDL is off, and its node is pulled down with the collapsing
  VDDL domain. The kit cell's input nMOS then see 2.03 V from drain to gate.
- *The REL inverter in sw_amp_nw (2.00 V), case 1, the re-release.* RELQ rises at 6.60 us
  (1.688 V at 6.60 us, 1.890 V at 6.62 us) and overshoots VDDA to 1.940 V. At the same instant the
  inverter's output RELB is kicked to -0.060 V. The two add to 2.000 V across XMIRP and XMIRN. This
  is the mechanism of vddl-ok-r11-overshoot.md (fast edges on nodes of a few tens of fF), now seen
  one stage further on, at the whole circuit's loads.
- *The rest (1.95 to 2.05 V).* These are nodes that overshoot VDDA or undershoot VSS by 50 to
  155 mV at the bias-on step or the release. PDH (sw_amp_nw's clamp-switch gates, pulled up only by
  the weak XMPDP, W/L 0.42/4) reaches 1.972 V. FA reaches 2.045 V, 40 ns after case 4's tail step.
  sw_bias's PG reaches 1.962 V at 0.263 us in case 4, just after BIAS_EN rises (between 0.20
  and 0.25 us in the probe). IOUT of sw_square_n falls
  to -0.110 V while VDDA ramps (case 2). VSN falls to -0.061 V at case 4's bias-on. The probe does
  not resolve their paths.
  With VDDA at 1.89 V there is 60 mV of room above a rail before a device that spans VDDA to VSS
  passes 1.95 V.

**Fix** (sw_amp_nw; figures at ff_hot unless named).

*Attempt 1, kept: a preset of the first stage's tail.* XMTP, an lvt nMOS follower from VDDA with its gate on
HOLD (high, at NWX, while clamped with the bias off), holds TAIL at HOLD - Vtn while the bias is off and turns
off (Vgs under -1 V) once HOLD falls as the bias comes on. W/L 2/0.5: a small device, with little junction
on TAIL. `signoff sim benches/design/r11.toml r11_probe --corner ff_hot`, case 4: TAIL rests at 0.970 V
before the bias (0.260 V without the preset), and over the first microsecond TAIL reaches at most 1.014 V (1.598 V), SP at
most 1.462 V (2.524 V). As HOLD falls, TAIL and with it SP and SM are kicked down once (TAIL 0.655 V,
SP 1.155 V, SM 0.251 V at 0.354 us), then settle as before (SP 0.969 V at 0.5 us). `make r11`
(runs/r11.md of this change): XMI1's largest difference is 1.726 V (case 2; 1.415 V in case 4), from
2.501 V; the whole circuit's worst is now XMF1, 2.0445 V, and 29 devices stand above 1.95 V.

Rows that the preset can move, rerun with it (`signoff sim signoff/sumwell.toml BENCH --corner C -j 1`),
tt / ss_cold / ff_hot: eq_nwell 14.6 / 19.0 / 15.2 mV (at most 30); pm_nwell 76.2 / 81.2 / 70.9 deg and
pm5_nwell 62.7 / 69.7 / 52.1 deg (at least 50); wake_nwell 1.272 / 1.342 / 1.274 us (at most 2);
nwell_fbb 0.9303 / 0.9282 / 0.9618 V, as its pending best (0.930 / 0.928 / 0.962 V; 0.96179 V at ff_hot
in the run before the fix), still under 1.0 V; nwell_rbb 1.5622 / 1.5615 / 1.5621 V (at least 1.55);
nwell_high 1.568 / 1.562 / 1.575 V (at most 1.6); nwell_hold_drift 0.26 / 0.02 / 0.38 mV (at most 2);
nwx_track 38.6 / 43.0 / 31.8 mV (at most 50); nwx_max 1.800 / 1.710 / 1.889 V (at most 1.95); power at
tt 1.471 mW (at most 1.5). eq_pwell at ss_cold (164.7 mV) stays as its pending row; the preset does not touch the p-well.

*FA (XMF1, 2.045 V), case 4: cause found, not fixed.* `signoff sim benches/design/r11.toml r11_fa
--corner ff_hot` (benches/design/r11_fa.sp, with attempt 1): while the bias is off the forward edge
amplifier's tail FT floats up to 1.32 V (SENSE 1.40 V, VREFF 1.02 V), so its pair is off. When the bias
comes on, XMFT pulls FT from 1.32 V to 0.67 V within about 40 ns (0.37 to 0.41 us). The pair's channels
form, and XMF1 takes part of its inversion charge from its drain FA. FA is held only by the lvt diode
XMFPA, which cannot pull a node above its source VDDA. So FA rises to 2.042 V at 0.392 us (FB, on the other
side, to 1.949 V at 0.42 us), and then falls to 1.07 V by 0.42 us. A fix moves FT: a preset of FT near its
working level while the bias is off (a small standing sink, or a follower like XMTP). Then the pair is
already near conduction when XMFT comes on. It was not tried here: each change must be rerun on the
rows, and the time of this run held only attempt 1.

*PDH (XMPDP, XMPDN, XMSGA/B/C, 1.969 V), case 2: cause found, not fixed.* Same deck, case 2: PDH stands at
VDDA (clamped) when the bias comes on, about 1.1 us. D2, NBB and VFR, the sources of the three preset switches, rise
from 0 to 0.4 to 0.9 V within about 0.1 us. The switches are on (gate PDH), and their gate-to-channel
capacitance lifts PDH with them. PDH's only path back is XMPDP (W/L 0.42/4, weak on purpose), so PDH peaks
at 1.969 V at 1.182 us and falls back to 1.909 V by 1.22 us. The fixes are a stronger XMPDP, if the clamp's
order allows it (it is weak so that the clamp holds OUT before the drivers' gates jump), or a capacitance
from PDH to VDDA. Neither was tried.

*Not changed here.* The REL inverter (2.000 V: RELQ overshoots to 1.940 V from outside sw_amp_nw, while
RELB is kicked to -0.060 V), XMCR, XMR1/XMR2, XMF2, XMFPA2, XMOK and sw_bias's XM6 (PG 1.962 V) stand as
runs/r11.md lists them. The kit level shifter's input (REL_L -0.140 V in the VDDL outage, 2.030 V) and
sw_square_n's IOUT (1.969 V, drawn) lie outside these cells. What runs/r11.md lists still stands open
under the pending item r11-nodes.
