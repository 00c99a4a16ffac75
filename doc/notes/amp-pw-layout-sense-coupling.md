# sw_amp_pw layout: wiring coupled the sensing nodes to fast nodes and slowed the wake

**Failure.** Whole-circuit wake bench at tt with sw_amp_pw simulated as its extraction
(`signoff sim signoff/sumwell.toml wake --corner tt -j 1`, layout of commit 9b519c4):
pwell_settle_us 2.14 us, above the 2 us limit (own 1.88, inside 1.59, reverse 2.14 us), against
1.51 us with `--schematic` (own 1.06, inside 1.44, reverse 1.51 us). After release the p-well first
moved the wrong way (to -0.126 V in the own case) and overshot its final value by about 16 mV.

**Cause.** The drawing ordered every channel's metal-2 tracks and the bus's metal-3 trunks by net
name, so the pair's gates ran beside the first stage's output over the whole cell: G2, INM and INP
were neighbours in both pair channels (about 150 um each) and in the trunk bus (about 400 um).
`signoff extract signoff/sw_amp_pw.toml sw_amp_pw` at 9b519c4: INM-G2 63.9 fF (Miller-multiplied by
the first stage's gain), INM-INP 70.0 fF, INP-LD 25.8 fF; DS, the reverse limiter's sense node, had
its trunk beside FS1 (26.3 fF) and its track beside CZ (16.6 fF), plus INM 10.7 fF; SENSE (the
output fed back) coupled 43.2 fF to TAIL and 22.7 fF to RG.

**Fix.** `layout/sw_amp_pw.py` routes INM, INP, DS and SENSE apart: in each channel their tracks lie
farthest from the band (no other net's stub crosses them), each between VSS tracks with an empty
slot either side; their trunks stand between VSS trunks at a wider pitch; INM and INP have a short
bus of their own at the left edge beside the pair, with XCF over it, so that INM is 39 um of trunk
instead of 430; the reverse pair moves to the right end of its band and XCDA/XCDB to just above the
DS divider; the pair's drain stripes and the reverse pair's source stripes carry metal 1 only at
their top (li along the finger). No device, size or matching changes.

A first drawing shielded DS with VSS like the others (extraction: DS-SENSE 102.2 fF, DS-VSS
110.3 fF). The wake at tt then gave own 1.0808, inside 1.4722 us, but reverse still 2.053 us: the
p-well went 14 mV past the reverse edge (-0.530 against -0.516 V at 1.7 us) and came back with a
time constant near 1 us. DS is the tap of a compensated divider (7 units SENSE-DS with XCDA, 17.63
units DS-VDDL with XCDB and the pair's gate): all of DS's wiring capacitance on its bottom side
makes the divider lag, so the limiter holds the loop past its edge until the divider settles
(the divider's own time constant, about 0.5 us). DS's tracks and trunk now run between SENSE
tracks and trunks (SENSE is the divider's top), so that the wiring splits in about the divider's
own ratio.

| extraction (fF), `signoff extract signoff/sw_amp_pw.toml sw_amp_pw` | 9b519c4 | this drawing |
|---|---|---|
| INM-G2 | 63.9 | 0.1 |
| INM-INP | 70.0 | 0.2 |
| DS-CZ | 16.6 | 0.4 |
| DS-FS1 | 26.3 | 0.2 |
| DS-RT | 14.2 | 11.6 |
| DS-INM | 10.7 | 0.0 |
| INP-G2 | 8.5 | 5.2 |
| INP-LD | 25.8 | 0.0 |
| SENSE-TAIL, SENSE-RG | 43.2, 22.7 | 0.5, 0.5 |
| DS-SENSE (divider top), DS-VSS (bottom) | 102.5, 65.1 | 195.6, 56.4 |
| INM, INP, DS in all | 201.3, 149.1, 269.3 | 38.5, 30.7, 279.4 |

DS-RT stays 11.6 fF: it lies in the reverse pair itself (its gate poly over the RT n-well island and
the RT source stripes beside the gates), against an intrinsic gate-source capacitance of XMR1 of
some 0.4 pF; INM-TAIL and INP-TAIL (13.2 fF) are the pair's own in the same way.

**Result.** `signoff sim signoff/sumwell.toml wake --corner tt -j 1` on this drawing:
pwell_settle_us 1.7704 us (own 1.0803, inside 1.4706, reverse 1.7704 us), nwell_settle_us 1.2792 us.
Own and inside are now within 0.03 us of the schematic; the reverse case is 0.26 us slower than
the schematic's 1.51 us, under the 2 us limit but not yet at the 1.7 us aimed at: what is left of the
divider's imbalance (the wiring now adds 195.6 fF at its top and about 80 fF at its bottom, the
gate and junction side included) is the next thing to look at.
`signoff sim signoff/sumwell.toml wake --corner ff_hot -j 1 --out build/signoff/sumwell.sim.wake_ff`
on this drawing: pwell_settle_us 1.98 us (own 1.7721, inside 1.98, reverse 1.6035 us), only 0.02 us
under the 2 us limit, against 1.68 us on the schematic at ff_hot (that schematic run, and both runs
of 9b519c4 above, are not repeated here); ff_hot on 9b519c4's extraction was not run.

`signoff run signoff/sw_amp_pw.toml`: SIGNOFF PASS (DRC in both decks, LVS, amp_pw_offset
0.81 / 0.59 / 2.09 mV at tt / ss_cold / ff_hot), area 92 017 um2 (86 761 before: the left bus and the
shields).

**Second failure: the reverse wake at ss_cold.** `make crossings` on this drawing (its ss_cold
wake: `signoff sim benches/records.toml wake --corner ss_cold`): wake_pwell 2.40 us (own 1.18,
inside 1.63, reverse 2.40 us), against 1.44 us on the schematic; ff_hot_rchigh 2.12 us. The
reverse case again: the divider's DS tap, with the drawn wiring added to XCDA and XCDB as they
were sized on the schematic, lags SENSE at the corner with high resistors.

**Second fix.** XCDB trimmed on the extraction (the cell and layout/sw_amp_pw.py together), each
a scratch copy of the tree with one variant, `signoff sim signoff/sumwell.toml wake --corner C`
(reverse case; wake_pwell, the slowest case, in brackets):

| XCDB (XCDA 34 x 34 um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 x 16 um (as on the schematic) | 1.77 (1.77) | 2.40 (2.40) | 1.60 (1.98) |
| 13 x 13 um | 1.28 (1.47) | 1.77 (1.77) | 1.84 (1.98) |
| 10 x 10 um | 1.46 (1.47) | 1.29 (1.63) | 2.02 (2.02) |

XCDA 38 x 38 um with XCDB 16 x 16 um gave 2.04 us at ss_cold. The best trim moves with the
resistor corner (high res at ss_cold, low at ff_hot), which points at the resistor units' own
distributed capacitance in the extraction, not examined further. Kept: XCDB 13 x 13 um; the
whole CI run of this landing judges the kept cell (the wake at ff_hot's inside case, 1.98 us,
is the p-well's slowest and does not depend on XCDB).
