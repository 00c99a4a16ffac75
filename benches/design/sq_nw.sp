* sq_nw: sw_square_p with its neighbours (sw_bias, sw_sense_p, sw_net_nw) in DC, y = VTP0 - VSP swept
* Figures (IOUT held at the summing node's level, VDDL - 0.836*(VDDL - VSP); RF measured at this corner):
*   ioff_na   IOUT at x = 0 (the output offset), nA
*   imid_na   IOUT at y = +50 mV less the fit's A2p*y^2/RF there, nA (offset at mid-range)
*   rNN, mNN  RF*IOUT/(A2p*y^2) at y = +NN mV and -NN mV: the term over the fit's A2p*y^2
*   ix_gain   Ix/(y/RX) at y = +0.107 V and -0.041 V (worst of the two)
*   in_na     IN (the RN current), nA
* y at the range edges plus 20 %: -0.041 to +0.107 V (model/fit.py: A1p, A2p).
.include ../../model/fitted.spice
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Ibias VDDA IBIAS 10u
Rben VDDA BEN 1k
Xbias IBIAS BEN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xsense VSP B_SP VDDL 0 sw_sense_p
Vx X 0 0
Evt VTP0 X VSP 0 1
Xsq VTP0 VSP IOUT RXA RXB TAP NRN B_QP VDDA 0 sw_square_p
Xnet VSP VTP0 SP SM OUT VDDL RXA RXB TAP NRN 0 sw_net_nw
* the summing node's level (RF/(R1 + RF) of VSN), through a 0 V source that measures IOUT
Bio IOUTX 0 V = {vddl} - 0.836*({vddl} - v(VSP))
Vio IOUTX IOUT 0
* RF measured: 1 V across the feedback half of the network
Vsm SM 0 {vddl+1}
Vout OUT 0 {vddl}
* unused bias outputs on their loads' level
Vbqn B_QN 0 0.7
Vbsn B_SN 0 0.7
Vbap B_APW 0 0.7
Vban B_ANW 0 0.7
.csparam cs_a2n={a2p}
.control
dc Vx -0.13 0.13 0.002
let x = v(X)
let isq = i(Vio)
let rf = 1/i(Vout)
let rx = x/(v(rxa) - v(rxb) + 1e-12)
let term = rf*isq/(cs_a2n*x*x + 1e-15)
meas dc ioff_a find isq at=0
meas dc rf_ohm find rf at=0
let ioff_na = ioff_a*1e9
meas dc imid_a find isq at=0.05
let imid_na = (imid_a - cs_a2n*0.05*0.05/rf_ohm)*1e9
meas dc m20 find term at=-0.02
meas dc m40 find term at=-0.04
meas dc m60 find term at=-0.06
meas dc m80 find term at=-0.08
meas dc m41 find term at=-0.041
meas dc r20 find term at=0.02
meas dc r40 find term at=0.04
meas dc r60 find term at=0.06
meas dc r80 find term at=0.08
meas dc r107 find term at=0.107
* Ix/(x/RX): the RX voltage over x (RX's own voltage is Ix*RX)
let vrx = v(rxa) - v(rxb)
meas dc vrxp find vrx at=0.107
meas dc vrxm find vrx at=-0.041
let gp = vrxp/0.107
let gm = -vrxm/0.041
let ix_gain = min(gp, gm)
let in_na = 1e9*v(nrn)/1206210
meas dc vsp_v find v(vsp) at=0
meas dc s1 find v(xsq.s1) at=0
meas dc s2 find v(xsq.s2) at=0
meas dc qa find v(xsq.qa) at=0
meas dc pp find v(xsq.p) at=0
meas dc da find v(xsq.da) at=0
meas dc vrxa find v(rxa) at=0
meas dc in_a find in_na at=0
print ioff_na imid_na r20 r40 r60 r80 r107 m20 m40 m60 m80 m41 ix_gain vsp_v rf_ohm gp gm
.endc
.end
