* sw_sense_n: nMOS threshold sensor. VSN is the Vgs of 24 identical diode-connected
* nfet_01v8 units (the logic's L = 0.15 um) sharing 45 uA: the constant-current Vt
* at 1.875 uA a unit (less the network's draw), the definition model/fit.py uses.
* BIAS: 10 uA sink from sw_bias into the diode-connected pMOS pair here.
*
* Unit sizing from the kit's mismatch model (models_fet.spice, nfet_01v8 delvto):
*   sigma(Vt) = sw_mm_vth0 (3.356 mV um) / sqrt(W*L) * (0.064/L + 0.992)
*               * (0.245/W + 0.965) * (0.056/(W*L) + 0.999)
*   W = 4, L = 0.15: 6.9 mV a unit; 24 units: 6.9/sqrt(24) = 1.41 mV (<= 2 mV).
* Parallel-averaging shift (the units share the current, low-Vt units take more):
*   E[I(V - dVt)] = I0 over the simulated unit I-V with sigma 6.9 mV gives
*   -0.48 mV at 27 C and -0.40 mV at 125 C (<= 2 mV).
* Measured (DC op, ideal 10 uA bias, 1 MOhm load, 30 tt_mm seeds 1..30): sigma(VSN)
*   1.37 mV at 27 C, 1.39 mV at 125 C; mean less nominal -0.28 mV and -0.18 mV.
.subckt sw_sense_n VSN BIAS VDDA VSS
* current source: pfet_01v8 W = 10, L = 2 units at 5 uA, 2 as the diode, 9 as the
* source (45 uA). L = 2 for output resistance; Vov ~ 0.45 V keeps the current
* mismatch near 0.6 % a unit (0.2 mV at VSN); VSD >= 0.9 V at VDDA = 1.71 V
XD1 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS5 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS6 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS7 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS8 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS9 VSN BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sensor units: W = 4, L = 0.15, each its own instance (one mismatch draw each)
XU1 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU16 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU17 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU18 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU19 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU20 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU21 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU22 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU23 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU24 VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sw_sense_n
