* sw_amp_nw: n-well summing amplifier of sumwell (VDDA 1.8 V to VSS, 1.8 V devices)
*
* Two-stage Miller op-amp closed through the external sw_net_nw network (INP = SP ~0.9 V at tt, INM = SM,
* OUT = VNW 1.0..1.55 V, SENSE = the fed-back output), and two edge amplifiers that take the output
* stage over at the range edges. Each of the three has its own first stage and its own Miller
* capacitor to OUT; the output stage selects between them:
*   pull-down OUT -> XMMAIN (main, gate G2A) -> Y -> XMLIM (forward edge, gate G2B) -> VSS, in series:
*             the pull-down follows whichever of the two asks less (a hard minimum);
*   XMRD (reverse edge, gate G2C) OUT -> VSS in parallel: the pull-down is at least what it asks;
*   pull-up   VDDA -> XMS1..10 (fixed 100 uA, mirror of NDS) -> OUT.
* Forward edge: SENSE against VREFF = 29/40 VDDL (equal pair, symmetric OTA): while SENSE > VREFF
*   G2B sits at VDDA and XMLIM is a switch; below it the edge amplifier holds SENSE = VREFF with its
*   own loop gain, so the edge does not move with Vt, temperature or how far the equation asks.
* Main first stage: lvt pMOS pair from VDDA (input common mode SP ~0.55 V at ss -40 C), nMOS mirror (L6).
* Reverse edge: SENSE * 24/37 (divider RD) against the same VREFF: edge 37/24 * 29/40 VDDL = 1.565 V;
*   G2C rests on a floor (follower XMFF from the replica chain XMFR1/XMFR2) where XMRD carries ~2 uA,
*   so the edge driver is close to conduction whenever the output reaches the edge (L3).
* Devices whose drain is on VNW (XMS1..10, XMNDS, XMCL, XMNP) sit in the n-well NWX = max(VDDA, VDDL),
*   selected by a comparator of VDDA against VDDL with ~30 mV of hysteresis, supplied from NWX, with
*   a cross-coupled start-up pair for one supply alone (L1, V4).
* Clamp: XMCL (pMOS) and XMNC1/2 (native nMOS followers from VDDL, gate CNG pulled up to VDDL by XRCN and
*   pulled down only by the release) tie OUT to VDDL unless CGN is high; the native conducts from VDDL
*   ~0 V up, where no enhancement device has gate drive (V2, L10). CGN is pulled to VSS by RCG and pulled
*   up only through XMCGU (REL = 1) in series with XMOK (VDDA good). VDDA good is decided by a comparator
*   that runs from VDDL alone (VA = 7/11 VDDA against VREFF: 1.595 V at VDDL 1.4) and says "not good"
*   (NG = VDDL) whenever VDDA is absent. XMCR (REL = 0) and XMCK (NG) pull CGN low actively. While
*   clamped PDH presets G2A (on the load diode D2) and G2B (on its own diode); HOLD holds G2A, G2B, G2C at
*   VSS while clamped with the bias off or VDDA absent (the Miller capacitors would otherwise couple
*   VDDL's ramp into them). The pull-up gate NDS is tied to NWX (off) while VDDA is not good (XMPUO),
*   and runs at its operating point from BIAS_EN on once VDDA is good. Without VDDA, XMNP ties NDS to NWX.
* BIAS: 10 uA sink from sw_bias into the diode XMB0.
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_amp_nw INP INM OUT SENSE BIAS REL VDDL VDDA VSS

* ---- bias: 10 uA units ----
XMB0   BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ BIAS diode, 10 uA; L=2 for matching
XMB1   NB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 uA into the nMOS reference: NB (~2.4 pF of tail gates) settles ~0.2 us after the bias, before the release (20 uA cost 18 uW of the power budget)
XMN0   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ nMOS reference, W/L 10 at 10 uA (1 uA a square, the tails' density)
XMFT   FT NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ forward edge tail, 40 uA: G2B slews 40 V/us into 1 pF, so the limiter opens within ~0.1 us of a release inside the range (L6: 2.13 us at ff_hot with 20 uA and 0.5 pF, 1.79 us here) and closes as the output reaches the edge from above
XMRT   RT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ reverse edge tail, 10 uA: with G2C held at its floor (near XMRD's threshold) the edge catches a 2.2 V/us rise within ~10 mV (L3); 20 uA cost 36 uW of the power budget
XMBB   NBB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 5 uA into the G2B preset diode (G2B: ~1.7 pF, preset through XMSGB while clamped; 10 uA cost 9 uW)
XMNBB  NBB NBB VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.55 as=0.55 pd=4.38 ps=4.38   $ G2B preset (5 uA at W/L 1.9): XMLIM (W/L 40) at this Vgs bounds the pull-down to ~105 uA, the pull-up's 100 uA: no step at release; its own diode, so that G2B does not load NB
XMUR   NDS NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up reference, 10 uA into NDS: NDS (~3 pF) reaches its level ~0.2 us after NB, before the release (20 uA cost 18 uW)

* ---- main first stage: lvt pMOS pair from VDDA (CM = SP: ~0.9 V at tt, ~0.55 V at ss -40 C), nMOS mirror load ----
* An nMOS pair needs SP > Vgs + Vdsat, which SP ~0.55 V at ss -40 C does not give (doc/notes/amp-nw-input-cm-ss.md);
* the pMOS pair's tail sits at SP + |Vgs| (~1.2 V at ss -40 C, ~1.45 V at tt and ff 125 C), inside VDDA at every corner,
* and its drains sit on the nMOS mirror, at the level the nMOS main driver's gate needs.
XMT1   TAIL BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ main tail unit 1 (10 uA, mirror of XMB0)
XMT2   TAIL BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ main tail unit 2
XMT3   TAIL BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ main tail unit 3: 30 uA; slew 30 uA / 6 pF = 5 V/us (a fourth unit cost 18 uW of the power budget)
XMTP   VDDA HOLD TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ TAIL preset while the bias is off (HOLD high): a follower, TAIL = HOLD - Vtn (0.97 V at ff 125 C), so the bias-on step no longer lifts the pair's gates through their gate-to-well capacitance (R11: TAIL rose 1.34 V in 35 ns from 0.26 V and took SP to 2.52 V; with the preset SP peaks at 1.46 V); off (Vgs under -1 V) once HOLD falls with the bias; lvt for the level; W/L 4 presets TAIL before the bias comes on and adds little junction to TAIL
XMI1   G2A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 150 um2 (R1); lvt: |Vgs| ~0.65 V at ss -40 C; body on its own tail (own well)
XMI2   D2  INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ matched to XMI1, into the diode: INP up -> less into G2A, more mirrored out of it -> G2A falls -> OUT rises
XML2   D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ load diode, 15 uA: W/L 9 gives the current density of XMMAIN at ~100 uA (W/L 60), so G2A at balance is the level the driver needs
XML1   G2A D2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ load mirror output
* ---- output stage ----
XMMAIN OUT G2A Y VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ main driver, ~100 uA; wide for gm (output pole with 50 pF)
XMLIM  Y G2B VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ forward-edge driver in series: switch (G2B = VDDA) in range; W/L 40 keeps its drop small
XMRD   OUT G2C VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ reverse-edge driver in parallel: ~2 uA at its floor (G2C at VFR) in range
XMG2L  VSS VSS G2A G2A sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ G2A ceiling ~1.0 V (|Vgs| of pfet_01v8 at L = 1; body on G2A): while the forward edge holds, G2A no longer winds up to VDDA, so a reverse step starts ~0.3 us sooner; off (G2A ~0.6 V) in range
XMG2BL VSS VSS G2B G2B sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ G2B ceiling (|Vgs| of pfet_01v8 at the OTA's 40 uA, ~1.25 V at tt): XMLIM a switch below it at every corner, and the edge amplifier has ~0.5 V to move when the output reaches the forward edge from above. W/L 100/0.35 (~1.1 V) cut the own-shift wake dip (1.006 V against ~0.97 V at tt) but sat at G2B's level at ff 125 C, so XMLIM no longer switched and eq_nwell reached 63 mV there (doc/notes/amp-nw-own-wake-dip.md)
XMNDS  NDS NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up diode, one unit at 10 uA, in NWX
XMS1   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA: 10 units = 100 uA, 2.0 V/us into 50 pF (11 cost 18 uW); W/L 20, L = 1: 20 um2 of gate a unit (~2.5 pF on NDS in all), so that NDS is at its level when the clamp lets go (at L = 2, W = 80 it was 17 pF and 1 us at 10 uA)
XMS2   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS3   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS4   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS5   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS6   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS7   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS8   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS9   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA
XMS10  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up unit 10 uA

* ---- Miller compensation, one capacitor per first stage, and RF pole cancellation ----
XRZ    G2A  CZ   VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCC    CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=55 l=55                     $ 6.1 pF: main GBW ~5 MHz with the 30 uA pair
XRZB   G2B  CZB  VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCCB   CZB  OUT  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                     $ 1 pF: with the 40 uA tail the edge amplifier moves G2B ~4x faster than at 4 pF and 5 uA, so it catches the output at the edge from above (own-shift wake dip); its loop keeps 60+ deg (loop bench)
XRZC   G2C  CZC  VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCCC   CZC  OUT  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                     $ 3.2 pF: reverse edge loop (feedback 24/37)
XCF    INM  SENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7                      $ ~0.1 pF across RF (1 MOhm): its zero meets the SM pole (R1||RF with the pair's ~0.5 pF); 0.29 pF put the zero at 0.55 MHz, under the crossover, and left a 0.3 us settling tail

* ---- forward edge amplifier: SENSE against VREFF, symmetric OTA into G2B ----
XMF1   FA SENSE FT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ SENSE side, 80 um2; its current is sourced into G2B
XMF2   FB VREFF FT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ VREFF side, matched; its current is sunk from G2B
XMFPA  FA FA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode; lvt (Vsg ~0.7 V): the pair keeps its drain headroom down to VDDA ~1.5 V, where the VDDA-good detector re-clamps (pfet_01v8's ~1.1 V let the edge sag 20 mV as VDDA fell through 1.65 V)
XMFPA2 G2B FA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the output
XMFPB  FB FB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode
XMFPB2 FM FB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the nMOS mirror
XMFNM  FM FM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ nMOS mirror diode
XMFNM2 G2B FM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1:1 out of the output: output swings rail to rail

* ---- reverse edge amplifier: SENSE * 24/37 against VREFF, symmetric OTA into G2C ----
XMR1   RA SD RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ SD (SENSE * 24/37) side, 80 um2; its current is sourced into G2C
XMR2   RB VREFF RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ VREFF side, matched; its current is sunk from G2C
XMRPA  RA RA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ diode, drains far above the pair's source at every corner
XMRPA2 G2C RA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 1:1 into the output
XMRPB  RB RB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ diode
XMRPB2 RM RB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 1:1 into the nMOS mirror
XMRNM  RM RM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ nMOS mirror diode
XMRNM2 G2C RM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1:1 out of the output: output swings rail to rail
* G2C floor (L3): the reverse OTA sinks G2C towards VSS whenever SENSE is below the edge; a follower holds
* G2C at VFR instead, the gate voltage at which XMRD carries ~2 uA (just under its threshold), so that the
* edge driver is 0.15 to 0.2 V from its full current, not 0.6 V, when the output reaches the edge (released
* into a reverse ask, or a reverse step while enabled). Replica chain: 2 uA into MFR1 (the follower's density)
* on MFR2 (XMRD's W/L): VGF = Vgs(MFR1) + Vgs(MFR2); the follower at the OTA's full sink (20 uA, 10x the
* density of MFR1 x 10 its W) sits Vgs(MFR1) under VGF, so G2C = VFR.
XMFLB  VGF BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA (1/5 of XMB0)
XMFR1  VGF VGF VFR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ follower replica, 1 uA/sq
XMFR2  VFR VFR VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ XMRD replica (same W/L): XMRD at VFR carries ~2 uA
XMFF   VDDA VGF G2C VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ floor follower: sources the OTA's full 10 uA sink (0.5 uA/sq: G2C ~25 mV over VFR, XMRD ~4 uA), off once the OTA lifts G2C
* SENSE divider, 13 units over 24 (~48.5 kOhm each, 0.9 uA): edge at 37/24 VREFF = 1.565 V
XRDT1 SENSE RDT1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT2 RDT1 RDT2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT3 RDT2 RDT3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT4 RDT3 RDT4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT5 RDT4 RDT5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT6 RDT5 RDT6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT7 RDT6 RDT7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT8 RDT7 RDT8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT9 RDT8 RDT9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT10 RDT9 RDT10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT11 RDT10 RDT11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT12 RDT11 RDT12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDT13 RDT12 SD VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB1 SD RDB1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB2 RDB1 RDB2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB3 RDB2 RDB3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB4 RDB3 RDB4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB5 RDB4 RDB5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB6 RDB5 RDB6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB7 RDB6 RDB7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB8 RDB7 RDB8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB9 RDB8 RDB9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB10 RDB9 RDB10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB11 RDB10 RDB11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB12 RDB11 RDB12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB13 RDB12 RDB13 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB14 RDB13 RDB14 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB15 RDB14 RDB15 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB16 RDB15 RDB16 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB17 RDB16 RDB17 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB18 RDB17 RDB18 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB19 RDB18 RDB19 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB20 RDB19 RDB20 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB21 RDB20 RDB21 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB22 RDB21 RDB22 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB23 RDB22 RDB23 VSS sky130_fd_pr__res_high_po w=1 l=150
XRDB24 RDB23 VSS VSS sky130_fd_pr__res_high_po w=1 l=150
XCDT   SENSE SD sky130_fd_pr__cap_mim_m3_1 w=37 l=37                     $ 2.7 pF: the divider's fast ratio meets its resistive 24/37 with XCDB, the pair's gate and the resistors' own distributed capacitance (1.8 pF: the edge sat 30 mV high, settling over ~1.2 us, and VNW reached 1.60 V; 3.2 pF: 2 mV low; doc/notes/amp-nw-reverse-divider.md)
XCDB   SD   VSS  sky130_fd_pr__cap_mim_m3_1 w=18 l=18                    $ 0.65 pF, plus ~0.4 pF of gate

* VREFF: 11 units from VDDL, 29 units to VSS (~4.85 kOhm each, 7.2 uA): 29/40 VDDL = 1.015 V; 39 kOhm source
* impedance with XCRF (tau 0.2 us): the pairs' gates (1.4 pF) couple their tails' moves into VREFF, and with
* 48.5 kOhm units and 1 pF that held the edges 10 to 150 mV off for about 1 us during a wake or a VDDA ramp
XRA1 VDDL RA1 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA4 RA3 RA4 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA6 RA5 RA6 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA7 RA6 RA7 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA8 RA7 RA8 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA9 RA8 RA9 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA10 RA9 RA10 VSS sky130_fd_pr__res_high_po w=1 l=15
XRA11 RA10 VREFF VSS sky130_fd_pr__res_high_po w=1 l=15
XRB1 VREFF RB1 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po w=1 l=15
XRB29 RB28 VSS VSS sky130_fd_pr__res_high_po w=1 l=15
XCRF   VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45                    $ 4 pF: a gate kick of the pairs (their tails follow SENSE at ~1 V/us on a wake) moves VREFF < 3 mV

* ---- VDDA-good detector: VDDL domain, own bias, no MOhm node in the decision ----
* VA = 7/11 VDDA against VREFF = 29/40 VDDL: good above 1.595 V at VDDL 1.4, 0.12 V under VDDA at ss_cold.
* The pair and its loads run from VDDL (up first), so the answer does not wait on VDDA or sw_bias:
* VDDA absent gives VA = 0 and NG = VDDL at once.
XRV1  VDDA RV1  VSS sky130_fd_pr__res_high_po w=1 l=150             $ VA divider, 11 units of ~48.5 kOhm (530 kOhm, 3.4 uA):
XRV2  RV1  RV2  VSS sky130_fd_pr__res_high_po w=1 l=150             $ VA node ~120 kOhm, a few ns with the pair's gate
XRV3  RV2  RV3  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV4  RV3  VA   VSS sky130_fd_pr__res_high_po w=1 l=150
XRV5  VA   RV5  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV6  RV5  RV6  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV7  RV6  RV7  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV8  RV7  RV8  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV9  RV8  RV9  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV10 RV9  RV10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRV11 RV10 VSS  VSS sky130_fd_pr__res_high_po w=1 l=150
XRQ   VDDL NQ   VSS sky130_fd_pr__res_high_po w=0.35 l=400          $ ~400 kOhm: detector reference ~2 uA from VDDL alone
XMQ   NQ   NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ reference diode
XMQT  DT   NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ pair tail ~6 uA: DO moves ~0.5 V in ~10 ns once decided
XMQS  OKR  NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ second stage sink ~2 uA
XMD1  DO   VA   DT  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ VDDA side; small gate (34 fF) keeps VA fast
XMD2  DG   VREFF DT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ VDDL side, matched (offset ~3 mV: ~5 mV of VDDA)
XMDL2 DG   DG   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load diode; lvt: Vsg 0.72 V at ss -40 C out of VDDL 1.4 (pfet_01v8 needs 1.17 V)
XMDL1 DO   DG   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror: DO high while VDDA is not good
XMD3  OKR  DO   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage: OKR rail to rail, high while VDDA is good
XMNGP NG   OKR  VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ NG = not OKR, 0..VDDL
XMNGN NG   OKR  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- switched n-well NWX = max(VDDA, VDDL) (L1, V4) ----
* A comparator of VDDA against VDDL, supplied from NWX itself, selects the switch: XMSWA (VDDA) once VDDA
* exceeds VDDL by ~15 mV, XMSWL (VDDL) once VDDA falls ~15 mV under VDDL (about 30 mV of hysteresis, set by
* resistor ratios: XRWH is shorted while VDDL is selected). It needs no VDDA-good signal and never turns
* XMSWA on while VDDA is below VDDL, so NWX never feeds a dead VDDA. The cross-coupled pair XMWA/XMWB
* starts NWX while only one supply is up and the comparator has no supply yet.
XMWA   NWX VDDL VDDA NWX sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ start-up: NWX = VDDA while VDDA exceeds VDDL by |Vtp| (VDDL absent); lvt and wide: NWX follows a 0.3 us ramp from ~0.6 V
XMWB   NWX VDDA VDDL NWX sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ start-up: NWX = VDDL while VDDL exceeds VDDA by |Vtp| (VDDA absent); neither conducts towards the lower supply
XMSWA  NWX SWA VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ NWX = VDDA when selected (~100 Ohm: NWX carries the comparator, ~50 uA, and the pull-up gate's 10 uA while clamped: ~5 mV)
XMSWL  NWX SWL VDDL NWX sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ NWX = VDDL when selected
XCNWX  NWX  VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50                    $ ~5 pF: holds NWX through the few ns of a change-over, when neither switch is fully on (the well's ~70 uA load pulled a bare NWX down 0.37 V); 100 Ohm switches still follow a supply within 1 ns
* inputs: 2/3 of each supply (0.93 to 1.26 V, inside the nMOS pair's range at ss -40 C). R = 100 kOhm units (~2.9 uA from VDDA, ~2.3 uA from VDDL);
* WA = VDDA*(4R + XRWH)/(6R + XRWH), XRWH = 0.257 R (shorted: 2/3); WL = VDDL*(4R + 0.128 R)/(6R + 0.128 R):
* a ratio +-1.07 % apart, +-15 mV of VDDA - VDDL at 1.4 V
XRWA1  VDDA RWA1 VSS sky130_fd_pr__res_high_po w=0.35 l=100                  $ 136 kOhm at WA: ~10 ns of lag on a ramp
XRWA2  RWA1 WA   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWA3  WA   RWA3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWA4  RWA3 RWA4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWA5  RWA4 RWA5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWA6  RWA5 RWH  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWH   RWH  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=25.7                $ 0.257 R: the hysteresis
XMWH   RWH  SWA  VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ shorts XRWH while VDDL is selected (SWA high); ~0.25 kOhm, 2 % of XRWH
XRWL1  VDDL RWL1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL2  RWL1 WL   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL3  WL   RWL3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL4  RWL3 RWL4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL5  RWL4 RWL5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL6  RWL5 RWL7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRWL7  RWL7 VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=12.86               $ half of XRWH: WL centred between the two VDDA ratios
* own bias from NWX: ~4 uA reference; five-transistor OTA (30 uA) and a pMOS second stage matched to its load
XRWQ   NWX  WQ   VSS sky130_fd_pr__res_high_po w=0.35 l=400                 $ ~400 kOhm: ~2 uA (tail ~6 uA, sink ~3 uA: power)
XMWQ   WQ   WQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ reference diode
XMWT   WT   WQ   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ pair tail ~6 uA: decides within ~60 ns of the trip, against supply ramps of us
XMWS   WO   WQ   VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ second-stage sink ~3 uA = half the tail: no systematic offset
XMW1   XA   WA   WT  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ VDDA side; short: little capacitance on XA
XMW2   XL   WL   WT  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ VDDL side, matched
XMWLL  XL   XL   NWX NWX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load diode; lvt: XA, XL stay above the pair's need at NWX 1.4 V, ss -40 C
XMWLA  XA   XL   NWX NWX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load mirror: XA falls as VDDA rises
XMWO   WO   XA   NWX NWX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stage, the diode's density: WO high while VDDA is the higher
XMWI1P SWA  WO   NWX NWX sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ SWA = not WO: low (XMSWA on) while VDDA is the higher; pull-down 4x the pull-up: each switch turns on faster than it turns off, so the well is not left floating at a change-over (a gap of ~30 ns let its load pull NWX 0.5 V down); a weaker pull-up (W/L 1) could not lift SWA at ss -40 C
XMWI1N SWA  WO   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWI2P SWL  SWA  NWX NWX sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ SWL = WO: low (XMSWL on) while VDDL is the higher; skewed as above, its low threshold turns XMSWL on while SWA is still rising
XMWI2N SWL  SWA  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- clamp and power-down ----
XMIRP  RELB REL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ REL inverter
XMIRN  RELB REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDDL present for the release: VLB (VDDA domain) goes high at once when VDDL falls under ~0.8 V and low
* ~0.5 us after VDDL is back (range case 1: released at VDDL 0.7 V while VREFF lagged, VNW fell to 0.27 V
* with VDDL at 1.4 V; the timing of a valid VDDL before REL is the top's VDDL-good detector's): the release path opens only with VDDL up, and VLB pulls CGN low (clamped to VDDL)
* during a VDDL outage with VDDA up, where the VDDL-domain detector has no supply and reads "VDDA good".
XRVL   VDDA VLB  VSS sky130_fd_pr__res_high_po w=0.35 l=1000              $ ~1 MOhm pull-up: 1.8 uA while VDDL is up
XMVL1  VLB  VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak (~8 uA at VDDL 1.4, tt): VLB comes down through XCVL ~0.5 us after VDDL is up, so that VREFF (0.15 us behind VDDL) has settled when the release can start
XCVL   VLB  VSS  sky130_fd_pr__cap_mim_m3_1 w=45 l=45                    $ 4 pF: the delay
XMVLU  VLB  VDDL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fast: VLB up within ~0.1 us once VDDL falls under VDDA - |Vtp| (~0.8 V), so a VDDL outage clamps at once
XMVLP  CGU2 VLB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ in series with the release path: on while VDDL is up (VLB low)
XMVLN  CGN  VLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ VDDL down (VLB high): CGN low, clamped
XMCGU  CGU RELB CGU2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ release asked (REL = 1) ...
XMOK   CGR NG CGU VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ... and VDDA good (NG = 0): only then CGN rises; off with NG = VDDL (Vsg <= 0.2 V below 1.6 V)
XRCGR  CGR  CGN  VSS sky130_fd_pr__res_high_po w=0.35 l=200             $ ~200 kOhm: the release is slow (CGN with XCGN: ~0.16 us), the clamp fast (XMCR, XMCK act on CGN itself); the presets end ~0.15 us after REL, when sw_bias, NB, NBB and the drivers' gates have settled (at REL they were still rising: VNW stepped up 0.1 V at release)
XCGN   CGN  VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                    $ 0.5 pF
XMCR   CGN RELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ REL = 0: CGN actively low
XMCK   CGN NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ VDDA not good (NG = VDDL, Vgs 1.4 V): CGN low in ~20 ns; not faster, since the clamp's gate-drain capacitance kicks OUT down by ~1 kOhm * C * dV/dt before its channel forms
XRCG   CGN  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=1000             $ 1 MOhm: clamp on by default (1.8 uA while released)
XMCL   OUT CGN VDDL NWX sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ clamp to VDDL, ~0.2 kOhm at Vsg 1.4 V
* native clamp (V2, L10): conducts from VDDL ~0 up, where no enhancement device has gate drive. Its gate CNG
* is pulled up to VDDL by XRCN and pulled down only by the release (CGN high, which needs REL and VDDA good):
* without VDDA, and while clamped, it is a follower from VDDL (about 0.1 V under VDDL at 1 mA, body effect
* included), which carries the 233 uA of VDDL's 0.3 us ramp into 50 pF behind 1 kOhm with the pMOS clamp.
XMNC1  VDDL CNG OUT VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ 0.26 to 1.5 mA at Vgs 0.17 V (ss -40 C to ff 125 C, both units)
XMNC2  VDDL CNG OUT VSS sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ second unit
XRCN   VDDL CNG  VSS sky130_fd_pr__res_high_po w=0.35 l=400                $ ~400 kOhm pull-up (3.5 uA while released); the gate also follows VDDL through its own Cgd and Cgs
XMCND  CNG  CGN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ released: gate to VSS (Vgs -1 V and below: off)
* HOLD: the output stage's gates held at VSS while clamped with the bias off (BIAS_EN = 0, or VDDA absent).
* Without it, the Miller capacitors couple VDDL's ramp on OUT (4.7 V/us, ~50 uA) into G2A, G2B and G2C,
* which float (VDDA absent) or sit on NB and VFR with no bias current, and the drivers draw ~0.5 mA
* against the clamp. HOLD = NOR(CGN, BON), from NWX, so it works without VDDA; BON is high while XMB0
* carries the bias current (then PDH presets G2A, G2B to NB and the floor holds G2C instead).
* HOLD also presets the main first stage's TAIL through the follower XMTP (R11).
XMBO   BON  BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA mirror of XMB0 while the bias runs
XRBO   BON  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=1000               $ ~1 MOhm: BON ~1 V with the bias, 0 without
XMHP1  HM   CGN  NWX NWX sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ NOR pull-up, series: weak, so that BON ~1 V wins
XMHP2  HOLD BON  HM  NWX sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHN1  HOLD CGN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2  HOLD BON  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHA   G2A  HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ~2 kOhm: G2A < 0.1 V against 50 uA of Miller current
XMHB   G2B  HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC   G2C  HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDP  PDH CGN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ PDH = not CGN: high while clamped; weak (~40 ns into the three switch gates) so that the clamp holds OUT before the drivers' gates jump (their Miller capacitors would kick OUT down)
XMPDN  PDH CGN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSGA  G2A PDH D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: G2A tied to the load diode D2: the first stage's 30 uA splits over two equal diodes, so G2A = Vgs(15 uA, W/L 9) and the main driver sits at its own operating point (~110 uA, XMMAIN's density); nothing is pushed into NB
XMSGB  G2B PDH NBB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: forward driver preset to NBB (a ~105 uA bound, the pull-up's 100 uA), so the pull-down meets the pull-up at release
XMSGC  G2C PDH VFR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: reverse driver's gate on its floor VFR, so that the reverse edge amplifier (which reads a lagging VREFF as an output far beyond the edge while VDDL returns) does not pull OUT against the clamp
XMPUO  NDS OKR NWX NWX sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VDDA not good (OKR = 0): pull-up gate to NWX (>= VDDA), off, so that a VDDA under OUT is never fed through it; from NWX, not VDDA, so that with VDDA absent it is no path NWX -> NDS -> VDDA. With VDDA good the pull-up runs at its operating point from BIAS_EN on, also while clamped (~70 uA into the clamp until release), so that it carries its 110 uA at release
XMNP   NDS VDDA NWX NWX sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VDDA absent: pull-up gate to NWX, no path VNW -> VDDA

.ends sw_amp_nw
