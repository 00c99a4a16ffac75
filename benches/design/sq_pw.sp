* sq_pw: sw_square_n with its neighbours (sw_bias, sw_sense_n, sw_net_pw) in DC, x = VSN - VTN0 swept
* Figures (IOUT held at the summing node's level, 0.848*VSN; RF measured at this corner):
*   ioff_na   IOUT at x = 0 (the output offset), nA
*   imid_na   IOUT at x = +50 mV less the fit's A2n*x^2/RF there, nA (offset at mid-range)
*   rNN, mNN  RF*IOUT/(A2n*x^2) at x = +NN mV and -NN mV: the term over the fit's A2n*x^2
*   ix_gain   Ix/(x/RX) at x = +0.104 V and -0.096 V (worst of the two)
*   in_na     IN (the RN current), nA
* x at the range edges plus 20 %: -0.096 to +0.104 V (model/fit.py: A1n, A2n).
.include ../../model/fitted.spice
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Ibias VDDA IBIAS 10u
Rben VDDA BEN 1k
Xbias IBIAS BEN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xsense VSN B_SN VDDA 0 sw_sense_n
Vx X 0 0
Evt VTN0 0 VSN X 1
Xsq VSN VTN0 IOUT RXA RXB TAP NRN B_QN VDDA 0 sw_square_n
Xnet VSN VTN0 SP SM OUT 0 RXA RXB TAP NRN VDDL sw_net_pw
* the summing node's level (RF/(R1 + RF) of VSN), through a 0 V source that measures IOUT
Eio IOUTX 0 VSN 0 0.848
Vio IOUT IOUTX 0
* RF measured: 1 V across the feedback half of the network
Vsm SM 0 1
Vout OUT 0 0
* unused bias outputs on their loads' level
Vbsp B_SP 0 0.7
Vbqp B_QP 0 0.7
Vbap B_APW 0 0.7
Vban B_ANW 0 0.7
.csparam cs_a2n={a2n}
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
meas dc m96 find term at=-0.096
meas dc r20 find term at=0.02
meas dc r40 find term at=0.04
meas dc r60 find term at=0.06
meas dc r80 find term at=0.08
meas dc r104 find term at=0.104
* Ix/(x/RX): the RX voltage over x (RX's own voltage is Ix*RX)
let vrx = v(rxa) - v(rxb)
meas dc vrxp find vrx at=0.104
meas dc vrxm find vrx at=-0.096
let gp = vrxp/0.104
let gm = -vrxm/0.096
let ix_gain = min(gp, gm)
let in_na = 1e9*v(nrn)/1206210
meas dc vsn_v find v(vsn) at=0
meas dc s1 find v(xsq.s1) at=0
meas dc s2 find v(xsq.s2) at=0
meas dc qa find v(xsq.qa) at=0
meas dc pp find v(xsq.p) at=0
meas dc da find v(xsq.da) at=0
meas dc vrxa find v(rxa) at=0
meas dc in_a find in_na at=0
print ioff_na imid_na r20 r40 r60 r80 r104 m20 m40 m60 m80 m96 ix_gain vsn_v rf_ohm gp gm
.endc
.end
