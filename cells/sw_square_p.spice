* sw_square_p: n-well squarer. Saturation-region MOS translinear squarer in current mode.
*   Ix   = (INP - INM)/RX            RX external, between RXA and RXB (in sw_net_nw)
*   IOUT = K * (2*Ix)^2 / (8*IN)     sunk into VSS from the summing node (0.6 to 1.1 V)
*   IN   = k*VDDL/RN                 k*VDDL at TAP and RN from NRN to VSS, both in sw_net_nw
*   so G = IOUT/Ix^2 = K*RN/(2*k*VDDL): resistors of one array and VDDL (R4). K = 1/4.
* IN is about 0.3 uA (RN = 12 units), so J/(4*IN) reaches about 0.8 at the range edges
* (model/squarer.py, the fit's RX): the pedestal 2*IN is about 1.6 times the term there.
* Inputs only at gates. BIAS: 10 uA sink into the bias block; diode-connected pfet here.
* Core nfets each sit in their own p-well (deep n-well) with body at source, so the
* translinear loop sees no body effect.
* Matched groups (drawn common-centroid, each group interleaved with its dummies):
*   G1 quad and pedestal copies  XM1CA XM2CA XM1CB XM2CB XM3C XM4C XMQA XMQB XMR1 XMR2
*   G2 shunts and their copies   XMSA XCA1 XCA2 / XMSB XCB1 XCB2 (one array), cascodes XKS* XK[AB]*
*   G3 folds                     XFA0 XFA1 XFB0 XFB1
*   G4 turn-round and output     XPD0..XPD3, XPO0..XPO4; XNO0 XNO1
*   G5 followers                 XM1A XM1B, self-cascodes XK1A XK1B
.subckt sw_square_p INP INM IOUT RXA RXB TAP NRN BIAS VDDA VSS

* ---- bias: 8 pfet units of 1.25 uA (w=2 l=1, moderate inversion, VSG ~ Vt + 0.1 V)
XPB0 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB6 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB7 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ib2 = 1.25 uA into each follower output (RXA, RXB): carries Ib + I0 + Ix.
* Only the difference between the two sides matters (it is an offset of Ix): each side is two
* long units w=20 l=10 (200 um2, 0.41 mV of Vt sigma each; the w=2 l=1 unit's 4.1 mV gave
* 7 nA of output offset sigma, the largest term), mirrored from their own diode XPR0 at
* 0.625 uA (the long unit's current differs from the short bias unit's: a common error).
XPA0 RXA BQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPA1 RXA BQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC0 RXB BQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC1 RXB BQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPR0 BQ BQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNR BQ NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.25 uA to the nfet bias diode, 1.25 uA OTA tail, 1.25 uA to the cascode gate diode
XPF NB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT TL BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG VCN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gate VCN: a regular nfet at 1.25 uA, VGS 0.76 / 0.81 / 0.71 V (tt 27 / ss -40 /
* ff 125 C); the low-Vt cascodes below drop 0.42 to 0.53 V, so their sources sit at
* 0.28 to 0.38 V at every corner, tracking (the regular less the low-Vt threshold).
XNG VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet bias: diode of 2 units, 0.625 uA per unit = Ib of each follower; w=8 l=8 (64 um2,
* 0.42 mV): the A-B difference of XNIA, XNIB is an offset of Ix (w=2 l=2 gave 5 nA sigma).
XNB0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNIA DA NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNIB DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- V-to-I: two folded flipped voltage followers joined by RX.
* M1 carries a fixed Ib, so VSG(M1) is the same on both sides and RXA-RXB = INP-INM.
* The inputs sit at 0.3 to 1.05 V (VTP0 and VSP at the corners), so a regular pfet
* (VSG 0.73 / 0.92 / 0.49 V at tt 27 / ss -40 / ff 125 C) keeps RXA 0.15 V below VDDA;
* 4 um2 for about 2.9 mV of Vt sigma (the squarer's input offset at mid-range).
* XK1*: self-cascode (same gate, wider and shorter, VSG 0.49 / 0.75 / 0.15 V) holds M1's VSD
* so that M1's VSG does not move with the input (drain-induced lowering at l = 0.25).
XM1A EA INP RXA RXA sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B EB INM RXB RXB sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK1A DA INP EA EA sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XK1B DB INM EB EB sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* shunt: takes I0 -+ Ix (I0 = Ib2 - Ib = 0.625 uA, above Ix = 0.47 uA at the range edge
* plus 20 %). VGS 0.60 / 0.66 / 0.53 V, under the self-cascode's drain ceiling at every
* corner; long and 96 um2 (0.34 mV) so the copies match (their common part goes 1:1 into
* I1A + I1B).
* XKS*, XKC*: low-Vt cascodes, gate VCN, w=8 l=1 (VGS 0.42 / 0.50 / 0.33 V at 0.625 uA): the
* shunt and its four copies all sit at one VDS (about 0.3 V), whatever the voltages of RXA,
* QA, QB, FA and FB.
XMSA KSA DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKSA RXA VCN KSA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSB KSB DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKSB RXB VCN KSB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* shunt copies 1:1: SA = I0 - Ix, SB = I0 + Ix
XCA1 KA1 DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKA1 QA VCN KA1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCA2 KA2 DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKA2 FA VCN KA2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB1 KB1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB1 QB VCN KB1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2 KB2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB2 FB VCN KB2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet folds: J into QA = SB - SA = +2 Ix, into QB = SA - SB = -2 Ix.
* w=16 l=16 (256 um2, about 0.37 mV of Vt sigma) at 0.625 uA: the diode (VSD = VSG) and its
* copy (VSD = VDDA - QA) differ by up to 0.35 V, and l = 16 halves the error of l = 8 (+5.5 nA
* a half at ff, 125 C). FA, FB at 0.45 V at ss, -40 C, above the cascodes' sources.
XFA0 FA FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFA1 QB FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFB0 FB FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFB1 QA FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- translinear core: VGS(M1) + VGS(M2) = VGS(M3) + VGS(M4) = 2 VGS(IN).
* unit nfet w=1 l=16: IN*L/W = 4.8 uA, where the kit's long nfet follows the square law
* within a few % over -40..125 C (the low-Vt nfet at its longest bin, l = 20, puts P 0.2 V
* lower but its drain-voltage error gave 4 to 5.5 nA of output offset); 16 um2 a device
* (0.84 mV of Vt sigma), small enough that the quad's nodes settle in well under 1 us.
XM1CA QA QA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2CA VDDA P QA QA sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1CB QB QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2CB VDDA P QB QB sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3C NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4C P P NR NR sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pedestal copies: sum I1A + I1B = 2 IN + (2Ix)^2/(8 IN), less 2 IN from two copies of M3.
* Same device as the quad, not cascoded: I1A reaches 3.7 IN at the range edge plus 20 %, and
* a cascode whose gate leaves the turn-round headroom at ss, -40 C holds these copies near
* 0.3 V, in triode there (the term fell to 0.63 of the fit at the edge, tt).
XMQA S1 QA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQB S1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 S2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 S2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 IN turned round into S1; the remainder (the square) flows in the pfet output diode.
* w=16 l=2 (32 um2, about 1 mV): wide and short, so that S2 comes nearer S1, where the output
* diode carries almost nothing at small x (0.83 V against 1.04 V at tt; 0.74 V with w=8 l=4).
XPD0 S2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD1 S2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD2 S1 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPD3 S1 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* output mirror K = 1/4: four diode units, one output unit into the nfet diode ND, which
* XNO1 copies 1:1 to sink IOUT (a mirror of the term only: its error is a gain, not an offset)
XPO0 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO1 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO2 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO3 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO4 ND S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNO0 ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 IOUT ND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- IN = k*VDDL/RN: the network's divider tap TAP (k*VDDL) forced across RN (NRN to VSS)
* by an OTA and an nfet.
* OTA: pfet pair (input near 0.35 V), nfet mirror load; + input TAP, - input NRN
XOA XA TAP TL TL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB OG NRN TL TL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA XA XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB OG XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC OG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNI PI OG NRN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IN turned round and fed to the reference stack (M4, M3); wide pfet in weak inversion, so
* it stays saturated with 0.14 V across it at ss, -40 C, 1.71 V (P = 1.57 V); l = 4 so that
* its drain voltage moves IN little (l = 1: 8 % low at ss, -40 C, the term 12 % high at 80 mV)
XPI0 PI PI VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI1 P PI VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends sw_square_p
