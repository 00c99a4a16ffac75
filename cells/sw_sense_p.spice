* sw_sense_p: pMOS threshold sensor. VSP = VDDL - |Vtp|, |Vtp| the mean Vsg of 48 identical
* diode-connected pfet_01v8_hvt units at the ring's own pMOS size (the hd cells' W = 1.0 um,
* L = 0.15 um), each on its own long nfet_01v8 sink of 0.83 uA, their drain voltages averaged
* through 48 equal res_high_po legs into VSP (design review P1). BIAS: 10 uA sourced by sw_bias
* into the 12-unit diode here. Units' sources and their own n-well at VDDL.
*
* Why 1.0 um: a unit as wide as the ring's pMOS sees its corners' shift as the ring does (at ss,
* 125 C: y = +90 mV against +71 mV for the W = 4 um units before), so the slow die's n-well reaches
* the forward edge (doc/notes/spread-ring-drawn-junctions.md). Why separate units: the kit draws one
* mismatch per instance, and diodes sharing one node read low by about sigma^2/(2 n Ut) of a unit
* (V1); a unit fixed at its own current and averaged as a voltage has no such bias. The legs'
* current (from the other units' differences) moves a unit's current by dV/(R + 1/gm): a 100 kOhm
* leg is about 1.7/gm at 0.83 uA, which leaves about (1/2.7)^2 = 1/7 of that bias (about 0.2 mV).
* Mismatch: sigma(Vsg) of one 1.0/0.15 unit 11.7 mV (200 instances, tt_mm, 125 C, 0.47 and 1.86 uA);
*   48 units: 1.7 mV at VSP (<= 2 mV, R1). The sinks' own mismatch (W/L 1/4, about 2.1 mV of
*   sigma(Vt) at Vov ~0.15 V: 3 % of current) adds about 1.3 mV a unit, 0.2 mV at VSP.
* Source resistance: 100 kOhm / 48 = 2.1 kOhm in series with the network's R1 + RF (about 1.2 MOhm
*   from VSP to VDDL) reads VSP about 1 mV high; model/fit.py takes the replica's unit current at
*   which one unit reads what the sensor gives at tt, 125 C (the averaging network enters the fit).
*   Against that replica VSP reads -0.8 mV (ff_hot) to +3.0 mV (ss_cold; +1.3 mV at tt, 27 C), from
*   the legs' drop (a ratio of res_high_po, times |Vtp|) and the sinks' drain voltage
*   (benches/design/sense_p.sp: `signoff sim benches/design/sense.toml sense_p --corner C`).
.subckt sw_sense_p VSP BIAS VDDL VSS
* sink mirror: nfet_01v8 W/L = 1/4 units, 12 as the diode at 10 uA (0.833 uA a unit), one
* under each sensor unit. Vov ~ 0.15 V keeps a sink in saturation at VSP = 0.36 V (ss -40 C;
* W/L 0.42/4 at Vov ~0.26 V fell out of it there). The 60 gates are the bias line's load at
* enable: 240 um2 (about 2 pF) charged by the 10 uA; units of 2/8 (960 um2) matched the drains
* 0.5 mV better at ss -40 C but slowed the n-well's wake by 0.27 us
XD1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD8 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD9 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD10 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD11 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD12 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit sinks, one for each sensor unit
XK1 P1 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 P2 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 P3 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 P4 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK5 P5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK6 P6 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK7 P7 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK8 P8 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK9 P9 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK10 P10 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK11 P11 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK12 P12 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK13 P13 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK14 P14 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK15 P15 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK16 P16 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK17 P17 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK18 P18 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK19 P19 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK20 P20 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK21 P21 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK22 P22 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK23 P23 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK24 P24 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK25 P25 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK26 P26 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK27 P27 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK28 P28 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK29 P29 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK30 P30 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK31 P31 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK32 P32 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK33 P33 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK34 P34 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK35 P35 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK36 P36 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK37 P37 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK38 P38 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK39 P39 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK40 P40 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK41 P41 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK42 P42 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK43 P43 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK44 P44 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK45 P45 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK46 P46 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK47 P47 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK48 P48 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sensor units: W = 1.0, L = 0.15 (the hd cells' pfet_01v8_hvt), each its own instance (one mismatch draw each),
* drain = gate = P<i>; junctions as drawn in the hd cells (ad = as = 0.26, pd = ps = 2.52)
XU1 P1 P1 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU2 P2 P2 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU3 P3 P3 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU4 P4 P4 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU5 P5 P5 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU6 P6 P6 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU7 P7 P7 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU8 P8 P8 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU9 P9 P9 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU10 P10 P10 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU11 P11 P11 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU12 P12 P12 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU13 P13 P13 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU14 P14 P14 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU15 P15 P15 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU16 P16 P16 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU17 P17 P17 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU18 P18 P18 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU19 P19 P19 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU20 P20 P20 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU21 P21 P21 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU22 P22 P22 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU23 P23 P23 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU24 P24 P24 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU25 P25 P25 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU26 P26 P26 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU27 P27 P27 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU28 P28 P28 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU29 P29 P29 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU30 P30 P30 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU31 P31 P31 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU32 P32 P32 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU33 P33 P33 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU34 P34 P34 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU35 P35 P35 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU36 P36 P36 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU37 P37 P37 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU38 P38 P38 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU39 P39 P39 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU40 P40 P40 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU41 P41 P41 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU42 P42 P42 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU43 P43 P43 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU44 P44 P44 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU45 P45 P45 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU46 P46 P46 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU47 P47 P47 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XU48 P48 P48 VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
* averaging legs: res_high_po 0.69 x 200 um (100 kOhm, the networks' unit), one from each unit to VSP; bodies on VDDL
XR1 P1 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR2 P2 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR3 P3 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR4 P4 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR5 P5 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR6 P6 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR7 P7 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR8 P8 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR9 P9 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR10 P10 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR11 P11 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR12 P12 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR13 P13 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR14 P14 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR15 P15 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR16 P16 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR17 P17 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR18 P18 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR19 P19 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR20 P20 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR21 P21 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR22 P22 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR23 P23 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR24 P24 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR25 P25 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR26 P26 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR27 P27 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR28 P28 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR29 P29 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR30 P30 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR31 P31 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR32 P32 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR33 P33 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR34 P34 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR35 P35 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR36 P36 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR37 P37 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR38 P38 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR39 P39 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR40 P40 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR41 P41 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR42 P42 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR43 P43 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR44 P44 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR45 P45 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR46 P46 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR47 P47 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
XR48 P48 VSP VDDL sky130_fd_pr__res_high_po w=0.69 l=200
.ends sw_sense_p
