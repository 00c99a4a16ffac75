* sw_bias: 10 uA reference from IBIAS, mirrored 1:1 to six bias lines.
* B_SN B_QN B_QP B_APW B_ANW sink 10 uA into VSS; B_SP sources 10 uA from VDDA.
* BIAS_EN (VDDA level) = 0: IBIAS and the nMOS mirror gate line (one node) are shunted
* to VSS, the pMOS gate line is pulled to VDDA, so every output carries zero current.
* Off hold: the lines keep 90 % of their current for 131 to 376 ns after BIAS_EN falls (ff_hot
* to ss_cold, design deck benches/design/bias_off.sp), and come on within 4 ns of what they did
* without it. RST_N clears BIAS_EN and REL at once, and the wells' clamps close about 40 ns after REL falls
* (ss_cold); biased until then, the p-well amplifier does not lift VPW past 0.4 V
* (doc/notes/seq-reset-bias-before-clamp.md).
* No self-biased loop: all current comes from the bench's IBIAS.
* Output pins sit at 0.3 to 1.2 V (a block's diode-connected pMOS or nMOS).
.subckt sw_bias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA VSS
* enable inverter, VDDA domain, with the off hold: ENB falls in a few ns when BIAS_EN rises (XIN), and
* rises only at XIP's sub-uA into XCEN when BIAS_EN falls; no static current either way
XIP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, W/L 1/19: hold 131 ns at ff_hot (L = 4 gave 35 ns, too close to the clamps' 35 ns)
XIN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharges XCEN in ~3 ns: the lines reach 90 % 137, 137, 140 ns after BIAS_EN (ss_cold, tt, ff_hot; 134, 135, 138 without the hold)
XCEN VDDA ENB sky130_fd_pr__cap_mim_m3_1 w=15 l=15                   $ ~0.45 pF to VDDA (not VSS): ENB rises with VDDA at power-up, so the bias stays off by default
* second inverter: the pMOS gate line's switch follows ENB (not BIAS_EN), so B_SP is held as long as the rest
XI2P ENO ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N ENO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off switches: IBIAS (= nMOS gate line) to VSS carrying the bench's 10 uA at a few mV;
* W = 2 keeps that node below 20 mV, far under the mirror's threshold
XSN IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pMOS gate line to VDDA while ENO = 0 (BIAS_EN = 0 after the hold)
XSP PG ENO VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nMOS mirror: L = 4 for output resistance (pins move 0.3..1.2 V) and matching
* (sigma(Vt) ~ 0.45 mV at 64 um2); W = 16 puts Vov near 0.15 V so a sink stays
* saturated down to 0.3 V at ss, -40 C
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1 B_SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 B_QN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 B_QP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 B_APW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5 B_ANW IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* leg for the pMOS mirror
XM6 PG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pMOS mirror: pfet_01v8 has |Vt| near 1 V at long L, so W/L = 10 (W = 20, L = 2)
* keeps Vsg near 1.15 V; B_SP sits at a diode-connected nMOS (~0.7 V), so the
* output keeps >= 0.9 V across it at VDDA = 1.71 V
XP0 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1 B_SP PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends sw_bias
