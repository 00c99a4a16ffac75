# Reset while released: the bias went off before the clamps held, and VPW passed 0.4 V

**Seen.** The range bench's case 5 (benches/range.sp): steady supplies, the references at the
fit's values (this corner's own shift), EN at 0.1 us, READY at 2.526 us, then RST_N falling at
2.681 us with EN still high. At ss_cold VPW sits at its forward edge (0.381 V at the pin) and the
reset lifts it to 0.466 V at the pin (0.415 V at the 50 pF node): pwell_fbb missed,
`signoff sim signoff/sumwell.toml range --corner ss_cold` on the tree of commit ea27262 with this
case added. The same event alone, `signoff sim benches/design/reset.toml reset_rel --corner C`
(benches/design/reset_rel.sp), on that tree:

| corner | VPW before | highest VPW, pin | 50 pF node | time above 0.4 V |
|---|---|---|---|---|
| tt | 0.354 V | 0.419 V | 0.388 V | 5.8 ns |
| ss_cold | 0.381 V | 0.466 V | 0.415 V | 20.3 ns |
| ff_hot | -0.242 V | 0.000 V | 0.000 V | 0 |

**Cause.** RST_N clears BIAS_EN and REL in the same instant (rtl/sumwell_seq.sv). Probed in the
same runs, from RST_N falling through 0.7 V at ss_cold: BIAS_EN and REL fall 1.2 ns later, RELQ
2.4 ns, REL_N 5.4 ns; sw_bias's mirror gate line IBIAS is under 0.3 V (every line without its
current) at 2.3 ns; the p-well clamp gate CG passes 0 V only at 41.2 ns (35.9 ns at tt, 34.9 ns
at ff_hot), since XMRGR (W/L 0.42/4) pulls RG down slowly. In those 40 ns sw_amp_pw's sink
loses its current first: the gate of its mirror, NDS, sags from 0.206 to 0.164 V by 2.71 us (its
source, the reverse limiter's tail XMRT, has lost its bias), while the limit mirror's gate LD holds
0.47 V, so the pull-up outlasts the sink and OUT rises until the clamp closes (node voltages from
the deck's record reset_rel.csv). On EN falling the sequencer drops REL one cycle (40 ns) before BIAS_EN, which is
why no bench saw it: the only reset in the range bench came before the release.

**Fix.** sw_bias holds its lines' current after BIAS_EN falls: its enable inverter has a weak
pull-up (pfet_01v8 W/L 0.42/8) into 0.45 pF to VDDA, so ENB rises slowly on the way off and falls
in a few ns on the way on, and the pMOS line's switch follows ENB through a second inverter.
`signoff sim benches/design/reset.toml bias_off --corner C` (benches/design/bias_off.sp, sw_bias
alone behind the kit's level shifter):

| corner | lines at 90 %, after BIAS_EN falls | at 50 % | at 90 % after BIAS_EN rises (before the hold) |
|---|---|---|---|
| ss_cold | 375.5 ns | 419.0 ns | 137.3 ns (133.7) |
| tt | 221.4 ns | 252.0 ns | 136.7 ns (134.8) |
| ff_hot | 131.4 ns | 156.7 ns | 139.9 ns (138.4) |

A first try with L = 4 held 34.7 ns at ff_hot, no more than the clamp's own 34.9 ns there, and
was not kept. With the hold, reset_rel gives (IBIAS under 0.3 V at 475 / 291 / 183 ns):

| corner | highest VPW, pin | 50 pF node | time above 0.4 V |
|---|---|---|---|
| tt | 0.376 V | 0.373 V | 0 |
| ss_cold | 0.392 V | 0.387 V | 0 |
| ff_hot | 0.001 V | 0.000 V | 0 |

The 11 mV that VPW still rises at ss_cold come with REL itself, the bias on (the sequencer's EN
falling path gives the same, 0.391 V, with REL 40 ns ahead of BIAS_EN). The logic is unchanged:
RST_N still clears all three outputs at once, with the clock running or not; the RTL's comment
now says why that is safe.

**Judged again.** range at each corner with the hold (pwell_fbb 0.383 / 0.392 / 0.384 V at
tt / ss_cold / ff_hot; every other range row as before, nwell_fbb still missed); wake at each
corner (wake_pwell 1.473 / 1.792 / 1.981 us against 1.767 and 1.980 us at ss_cold and ff_hot
without the hold, the lines coming on 1.5 to 3.6 ns later). Case 5's n-well: the 50 pF node
dips to 0.931 V at ss_cold (0.937 V without the hold) about 58 ns after the reset, as the p-well
clamp pulls its node from 0.38 V to 0 V through the 35 pF between the wells; that is no lower than
nwell_fbb's figure from the other cases (0.928 V, pending).

The three devices added to sw_bias take mismatch draws of their own, so every seed's draws for
the other devices change: match_pwell and match_nwell read 77.3 and 60.5 mV in the CI run of
commit 6a65e69 (80.2 and 68.8 mV before), and the circuit without the hold with three inert
devices in their place gives the same to every printed digit (a scratch edit, not kept).
