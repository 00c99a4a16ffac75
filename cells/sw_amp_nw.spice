* sw_amp_nw: n-well summing amplifier of sumwell (VDDA 1.8 V to VSS, 1.8 V devices)
*
* Two-stage Miller op-amp closed through the external sw_net_nw network (INP = SP ~0.9 V at tt, INM = SM,
* OUT = VNW 1.0..1.55 V, SENSE = the fed-back output), and two edge amplifiers that take the output
* stage over at the range edges. Each of the three has its own first stage and its own Miller
* capacitor to OUT; the output stage selects between them:
*   pull-down OUT -> XMMAIN (main, gate G2A) -> Y -> XMLIM (forward edge, gate G2B) -> VSS, in series:
*             the pull-down follows whichever of the two asks less (a hard minimum);
*   XMRD (reverse edge, gate G2C) OUT -> VSS in parallel: the pull-down is at least what it asks;
*   pull-up   VDDA -> XMS1..11 (fixed 110 uA, mirror of NDS) -> OUT.
* Forward edge: SENSE against VREFF = 29/40 VDDL (equal pair, symmetric OTA): while SENSE > VREFF
*   G2B sits at VDDA and XMLIM is a switch; below it the edge amplifier holds SENSE = VREFF with its
*   own loop gain, so the edge does not move with Vt, temperature or how far the equation asks.
* Reverse edge: SENSE * 24/37 (divider RD) against the same VREFF: edge 37/24 * 29/40 VDDL = 1.565 V;
*   G2C at VSS (XMRD off) until SENSE reaches it.
* Devices whose drain is on VNW (XMS1..11, XMNDS, XMCL, XMNP) sit in the n-well NWX = max(VDDA, VDDL).
* Clamp: XMCL ties OUT to VDDL unless CGN is high. CGN is pulled to VSS by RCG and pulled up only
*   through XMCGU (REL = 1) in series with XMOK (VDDA good): the comparator XMG1/XMG2 compares
*   VDDA * 26/41 with VREFF, so the clamp releases only above VDDA = 41/26 * 29/40 VDDL = 1.60 V,
*   whatever REL says; OKB is pulled to VDDA by RGK, so without bias the answer is "not good".
*   XMCR (REL = 0) and XMCK (VDDA not good) pull CGN low actively. While clamped (CGN low) PDH pulls
*   G2A, G2B and G2C to VSS, and XMPUO turns the pull-up off;
*   while REL = 0 XMSB also turns the bias off. Without VDDA, XMNP ties NDS to NWX.
* BIAS: 10 uA sink from sw_bias into the diode XMB0.
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_amp_nw INP INM OUT SENSE BIAS REL VDDL VDDA VSS

* ---- bias: 10 uA units ----
XMB0   BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ BIAS diode, 10 uA; L=2 for matching
XMB1   NB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 uA into the nMOS reference
XMN0   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ nMOS reference unit, W/L 10
XMT1   TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ main tail unit 1 (10 uA)
XMT2   TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ main tail unit 2 (10 uA): 20 uA, slew 20 uA / 7 pF = 2.9 V/us
XMFT   FT NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ forward edge tail, 5 uA
XMRT   RT NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ reverse edge tail, 5 uA
XMGT   GT NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ VDDA-good comparator tail, 2.5 uA
XMUR   NDS NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up reference, 10 uA into NDS

* ---- main first stage: nMOS pair (CM = SP: ~0.9 V at tt, ~0.55 V at ss -40 C where the tail starves), long pMOS load mirror ----
XMI1   G2A INP TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 150 um2 (R1); L=2 for gain, W/L 37 for low Vgs at ss -40 C
XMI2   D2 INM TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ matched to XMI1
XML2   D2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ load diode, L=8 long mirror; W/L 4 (pfet_01v8 |Vt| ~1 V)
XML1   G2A D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ load mirror output

* ---- output stage ----
XMMAIN OUT G2A Y VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ main driver, ~110 uA; wide for gm (output pole with 50 pF)
XMLIM  Y G2B VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ forward-edge driver in series: switch (G2B = VDDA) in range; W/L 40 keeps its drop small
XMRD   OUT G2C VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ reverse-edge driver in parallel: off (G2C = 0) in range
XMNDS  NDS NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up diode, 10 uA, in NWX
XMS1   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA: 11 units = 110 uA, 2.2 V/us into 50 pF; W/L 40: Vdsat ~0.1 V; L=2 for output resistance (loop gain)
XMS2   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS3   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS4   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS5   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS6   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS7   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS8   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS9   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS10  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA
XMS11  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ pull-up unit 10 uA

* ---- Miller compensation, one capacitor per first stage, and RF pole cancellation ----
XRZ    G2A  CZ   VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCC    CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=59 l=59                     $ 7.0 pF: main GBW ~5 MHz
XRZB   G2B  CZB  VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCCB   CZB  OUT  sky130_fd_pr__cap_mim_m3_1 w=45 l=45                     $ 4 pF: forward edge loop crossover ~1.5 MHz
XRZC   G2C  CZC  VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCCC   CZC  OUT  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                     $ 3.2 pF: reverse edge loop (feedback 24/37)
XCF    INM  SENSE sky130_fd_pr__cap_mim_m3_1 w=12 l=12                    $ 0.29 pF across RF: cancels the SM node pole

* ---- forward edge amplifier: SENSE against VREFF, symmetric OTA into G2B ----
XMF1   FA SENSE FT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ SENSE side, 80 um2; its current is sourced into G2B
XMF2   FB VREFF FT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ VREFF side, matched; its current is sunk from G2B
XMFPA  FA FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode, drains far above the pair's source at every corner
XMFPA2 G2B FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the output
XMFPB  FB FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode
XMFPB2 FM FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the nMOS mirror
XMFNM  FM FM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ nMOS mirror diode
XMFNM2 G2B FM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1:1 out of the output: output swings rail to rail

* ---- reverse edge amplifier: SENSE * 24/37 against VREFF, symmetric OTA into G2C ----
XMR1   RA SD RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ SD (SENSE * 24/37) side, 80 um2; its current is sourced into G2C
XMR2   RB VREFF RT VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ VREFF side, matched; its current is sunk from G2C
XMRPA  RA RA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode, drains far above the pair's source at every corner
XMRPA2 G2C RA VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the output
XMRPB  RB RB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ diode
XMRPB2 RM RB VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1:1 into the nMOS mirror
XMRNM  RM RM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ nMOS mirror diode
XMRNM2 G2C RM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1:1 out of the output: output swings rail to rail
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
XCDT   SENSE SD sky130_fd_pr__cap_mim_m3_1 w=30 l=30                     $ 1.8 pF: divider flat in frequency (ratio 24:13 with the pair's gate)
XCDB   SD   VSS  sky130_fd_pr__cap_mim_m3_1 w=18 l=18                    $ 0.65 pF, plus ~0.4 pF of gate

* VREFF: 11 units from VDDL, 29 units to VSS (~48.5 kOhm each, 0.7 uA): 29/40 VDDL = 1.015 V
XRA1 VDDL RA1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA4 RA3 RA4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA6 RA5 RA6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA7 RA6 RA7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA8 RA7 RA8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA9 RA8 RA9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA10 RA9 RA10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA11 RA10 VREFF VSS sky130_fd_pr__res_high_po w=1 l=150
XRB1 VREFF RB1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB29 RB28 VSS VSS sky130_fd_pr__res_high_po w=1 l=150
XCRF   VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1 pF: keeps the pairs' kick off VREFF

* ---- VDDA-good comparator: VDDA * 26/41 against VREFF (threshold 1.60 V at VDDL 1.4) ----
XRG1 VDDA RG1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG2 RG1 RG2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG3 RG2 RG3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG4 RG3 RG4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG5 RG4 RG5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG6 RG5 RG6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG7 RG6 RG7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG8 RG7 RG8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG9 RG8 RG9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG10 RG9 RG10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG11 RG10 RG11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG12 RG11 RG12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG13 RG12 RG13 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG14 RG13 RG14 VSS sky130_fd_pr__res_high_po w=1 l=150
XRG15 RG14 VAG VSS sky130_fd_pr__res_high_po w=1 l=150
XRH1 VAG RH1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH4 RH3 RH4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH5 RH4 RH5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH6 RH5 RH6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH7 RH6 RH7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH8 RH7 RH8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH9 RH8 RH9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH10 RH9 RH10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH11 RH10 RH11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH12 RH11 RH12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH13 RH12 RH13 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH14 RH13 RH14 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH15 RH14 RH15 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH16 RH15 RH16 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH17 RH16 RH17 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH18 RH17 RH18 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH19 RH18 RH19 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH20 RH19 RH20 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH21 RH20 RH21 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH22 RH21 RH22 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH23 RH22 RH23 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH24 RH23 RH24 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH25 RH24 RH25 VSS sky130_fd_pr__res_high_po w=1 l=150
XRH26 RH25 VSS VSS sky130_fd_pr__res_high_po w=1 l=150
XMG1   OKB VAG GT VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ VDDA side: pulls OKB low once VDDA * 26/41 > VREFF
XMG2   GD VREFF GT VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ VREFF side, matched
XMGL2  GD GD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ load diode
XMGL1  OKB GD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ load mirror
XRGK   VDDA OKB  VSS sky130_fd_pr__res_high_po w=0.35 l=2000            $ 2 MOhm: OKB high (VDDA not good) while the comparator has no bias

* ---- n-well at max(VDDA, VDDL) ----
XMWA   NWX VDDL VDDA NWX sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NWX = VDDA while VDDA > VDDL
XMWB   NWX VDDA VDDL NWX sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NWX = VDDL while VDDA is absent

* ---- clamp and power-down ----
XMIRP  RELB REL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ REL inverter
XMIRN  RELB REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCGU  CGU RELB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ release asked (REL = 1) ...
XMOK   CGN OKB CGU VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ... and VDDA good: only then CGN rises
XMCR   CGN RELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ REL = 0: CGN actively low
XMCK   CGN OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ VDDA not good: CGN actively low (clamp on at once on a falling VDDA)
XRCG   CGN  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=1000             $ 1 MOhm: clamp on by default (1.8 uA while released)
XMCL   OUT CGN VDDL NWX sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ clamp to VDDL, ~0.2 kOhm at Vsg 1.4 V
XMPDP  PDH CGN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PDH = not CGN: high while clamped
XMPDN  PDH CGN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB   BIAS REL VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ REL = 0: bias lines off
XMSGA  G2A PDH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: main driver off
XMSGB  G2B PDH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: forward driver preset on (a switch, as in range; XMMAIN is off), so the pull-down is ready at release
XMSGC  G2C PDH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: reverse driver off
XMPUO  NDS CGN VDDA NWX sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clamped: pull-up off
XMNP   NDS VDDA NWX NWX sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VDDA absent: pull-up gate to NWX, no path VNW -> VDDA

.ends sw_amp_nw
