* sw_sense_p: pMOS threshold sensor. VSP = VDDL - |Vtp|, |Vtp| the Vsg of 24 identical
* diode-connected pfet_01v8_hvt units (the hd cells' pMOS, L = 0.15 um) sharing 45 uA:
* the constant-current Vt at 1.875 uA a unit (less the network's draw), as model/fit.py.
* Units' sources and their own n-well at VDDL; drain = gate = VSP.
* BIAS: 10 uA sourced by sw_bias into the diode-connected nMOS pair here.
*
* Unit sizing from the kit's mismatch model (models_fet.spice, pfet_01v8_hvt delvto:
* the mismatch term carries no size factor):
*   sigma(Vt) = sw_mm_vth0 (5.5 mV um) / sqrt(W*L)
*   W = 4, L = 0.15: 7.1 mV a unit; 24 units: 7.1/sqrt(24) = 1.45 mV (<= 2 mV).
* Parallel-averaging shift, E[I(V - dVt)] = I0 over the simulated unit I-V:
*   -0.38 mV at 27 C, -0.31 mV at 125 C (<= 2 mV).
* Measured (DC op, ideal 10 uA bias, 1 MOhm load to VDDL, 30 tt_mm seeds 1..30): sigma(VSP)
*   1.55 mV at 27 C, 1.51 mV at 125 C; mean less nominal +0.35 mV and +0.28 mV.
.subckt sw_sense_p VSP BIAS VDDL VSS
* current sink: nfet_01v8 W = 8, L = 4 units at 5 uA, 2 as the diode, 9 as the sink
* (45 uA). L = 4 for output resistance and matching (sigma(Vt) ~ 0.6 mV a unit);
* Vov ~ 0.15 V; at ss, -40 C (VSP 0.38 V) output conductance leaves the sink 2 % low (0.5 mV)
XD1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK1 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK2 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK3 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK4 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK5 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK6 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK7 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK8 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK9 VSP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sensor units: W = 4, L = 0.15, each its own instance (one mismatch draw each)
XU1 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU16 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU17 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU18 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU19 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU20 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU21 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU22 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU23 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU24 VSP VSP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sw_sense_p
