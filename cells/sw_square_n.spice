* sw_square_n: p-well squarer. Saturation-region MOS translinear squarer in current mode.
*   Ix   = (INP - INM)/RX            RX external, between RXA and RXB (in sw_net_pw)
*   IOUT = K * (2*Ix)^2 / (8*IN)     sourced from VDDA into a node held near 0.3 V
*   IN   = k*VDDL/RN                 k = 1/4 (divider 6:2 units), RN = 4 units, K = 1/3
*   so G = IOUT/Ix^2 = K*RN/(2*k*VDDL): a resistor and VDDL, no device parameter (R4).
* Inputs only at gates. BIAS: 10 uA sink into the bias block; diode-connected pfet here.
* Core nfets each sit in their own p-well (deep n-well) with body at source, so the
* translinear loop sees no body effect.
.subckt sw_square_n INP INM IOUT RXA RXB BIAS VDDL VDDA VSS

* ---- bias: 8 pfet units of 1.25 uA (w=2 l=1, moderate inversion, VSG ~ Vt + 0.1 V)
XPB0 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB5 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB6 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB7 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ib2 = 2.5 uA into each follower output (RXA, RXB): carries Ib + I0 + Ix
XPA0 RXA BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA1 RXA BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC0 RXB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1 RXB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.25 uA to the nfet bias diode, 1.25 uA OTA tail
XPF NB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT TL BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet bias: diode of 2 units, 0.625 uA per unit = Ib of each follower
XNB0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIA DA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIB DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- V-to-I: two folded flipped voltage followers joined by RX.
* M1 carries a fixed Ib, so VSG(M1) is the same on both sides and RXA-RXB = INP-INM.
* pfet, short L for a low VSG (headroom at ss, -40 C: INP up to 0.68 V), well tied to its source.
* XK1*: self-cascode (same gate, wider and shorter, lower VSG) holds M1's VSD at ~0.2 V,
* so M1's VSG does not move with INP (DIBL would make the follower gain 0.95).
XM1A EA INP RXA RXA sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B EB INM RXB RXB sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK1A DA INP EA EA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK1B DB INM EB EB sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* shunt: takes I0 -+ Ix (I0 = Ib2 - Ib = 1.875 uA); long L so its copies match
XMSA RXA DA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB RXB DB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunt copies 1:1: SA = I0 - Ix, SB = I0 + Ix
XCA1 QA DA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA2 FA DA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB1 QB DB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB2 FB DB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet folds: J into QA = SB - SA = +2 Ix, into QB = SA - SB = -2 Ix
XFA0 FA FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFA1 QB FA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFB0 FB FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFB1 QA FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- translinear core: VGS(M1) + VGS(M2) = VGS(M3) + VGS(M4) = 2 VGS(IN).
* unit nfet w=2 l=10: IN*L/W = 5 uA, where the kit's long nfet follows the square law
* best over -40..125 C (moderate-inversion and mobility errors cancel).
XM1CA QA QA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2CA VDDA P QA QA sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1CB QB QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2CB VDDA P QB QB sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3C NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4C P P NR NR sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sum I1A + I1B = 2 IN + (2Ix)^2/(8 IN), less 2 IN from two copies of M3
XMQA S1 QA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQB S1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 S2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 S2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummies of the drawn cell (layout/sw_square_n.py): one at each end of the core row and one
* opposite M3C, so the quad and its pedestal copies are mirror-symmetric; all terminals on VSS
XDC0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDC2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 IN turned round into S1; the remainder (the square) flows in the output diode
XPD0 S2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD1 S2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 S1 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 S1 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output mirror K = 1/3: three diode units, one output unit
XPO0 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO1 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 S1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO3 IOUT S1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- IN = k*VDDL/RN: divider tap k*VDDL forced across RN by an OTA and an nfet.
* All resistors are the networks' unit (res_high_po w=0.69 l=200, ~95 kOhm), so RN tracks RX and RF.
* divider: 6 units VDDL-TAP, 2 units TAP-VSS: k = 1/4 (8 units, 1.85 uA from VDDL)
XRT0 VDDL rt1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRT1 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRT2 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRT3 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRT4 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRT5 rt5 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRB0 TAP rb1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRB1 rb1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
* RN: 4 units, IN = 0.35 V / 379 kOhm = 0.92 uA at 27 C
XRN0 NRN rn1 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRN1 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRN2 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRN3 rn3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
* dummies of the drawn cell (layout/sw_square_n.py): one unit at each end of the resistor
* array, both ends on VSS
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
* OTA: pfet pair (input near 0.35 V), nfet mirror load; + input TAP, - input NRN
XOA XA TAP TL TL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB OG NRN TL TL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA XA XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB OG XA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC OG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNI PI OG NRN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IN turned round and fed to the reference stack (M4, M3); wide pfet, weak inversion,
* so it stays saturated with 0.1 V across it at ss, -40 C, 1.71 V
XPI0 PI PI VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPI1 P PI VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sw_square_n
