* sw_bias: 10 uA reference from IBIAS, mirrored 1:1 to six bias lines.
* B_SN B_QN B_QP B_APW B_ANW sink 10 uA into VSS; B_SP sources 10 uA from VDDA.
* BIAS_EN (VDDA level) = 0: IBIAS and the nMOS mirror gate line (one node) are shunted
* to VSS, the pMOS gate line is pulled to VDDA, so every output carries zero current.
* No self-biased loop: all current comes from the bench's IBIAS.
* Output pins sit at 0.3 to 1.2 V (a block's diode-connected pMOS or nMOS).
.subckt sw_bias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA VSS
* enable inverter, VDDA domain; minimum devices, it only drives two switch gates
XIP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off switches: IBIAS (= nMOS gate line) to VSS carrying the bench's 10 uA at a few mV;
* W = 2 keeps that node below 20 mV, far under the mirror's threshold
XSN IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pMOS gate line to VDDA while BIAS_EN = 0
XSP PG BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
