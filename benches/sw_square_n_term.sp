* sw_square_n_term: the p-well squarer alone, as drawn and extracted (signoff/sw_square_n.toml).
* Its job is the square term IOUT = G*(x/RX)^2 with G = K*RN/(2*k*VDDL) (model/squarer.py:
* K = 1/3, k = 1/4 from the 6:2 divider, RN = 4 units), within 10 % of that equation
* (the architecture's squarer rule).
* Drive: INP and INM from sources through 1 kOhm each (the bench's reference impedance), INM at
* the fit's VTN0, INP at VTN0 + x. Load: its own next stage, sw_net_pw (RX between RXA and RXB,
* IOUT into SM, R1 to VTN0 and RF to OUT held at 0 V, so SM sits near RF/(R1+RF)*VTN0 as the
* amplifier holds it). BIAS sinks the 10 uA of sw_bias's leg.
* The equation is counted from the corner's own resistors: RN and RX are replicas of the same
* kit units (4 units with k*VDDL across; a second sw_net_pw's RX with 0.1 V across).
* Figures: iout_<pt>_na (IOUT at x = -80, -40, +45, +90 mV, the p-well range edges and halfway),
* ieq_<pt>_na (the equation there), err_<pt>_pct (|IOUT - equation| / equation there),
* term_err_pct (the largest of the four); iout_0_na (IOUT at x = 0, where the equation is 0) and
* the drains of the quad's diodes and their copies at x = 0 (qa_v, nr_v: M1CA, M3C; s1_v: MQA,
* MQB; s2_v: MR1, MR2), whose differences set the pedestal's residue.
.include ../model/fitted.spice
.include ../cells/sw_net_pw.spice
.param xin=0
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Vm SINM 0 {vtn0}
Rsm SINM INM 1k
Vx SINP SINM 0
Rsp SINP INP 1k
Ibias BIAS 0 10u
Xdut INP INM IOUT RXA RXB BIAS VDDL VDDA 0 sw_square_n
Vmeas IOUT SM 0
Vout OUT 0 0
Xnet INP INM SP SM OUT 0 RXA RXB sw_net_pw
* replicas for the equation: RN (4 units) and RX (the network's own)
XRN0 RNT rn1 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN1 rn1 rn2 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN2 rn2 rn3 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN3 rn3 0 0 sky130_fd_pr__res_high_po w=0.69 l=200
Vrn RNT 0 {0.25*vddl}
Vrxa QRXA 0 0.1
Xrep QVSN QVTN0 QSP QSM QOUT 0 QRXA 0 sw_net_pw
Rq1 QVSN 0 1
Rq2 QVTN0 0 1
Rq3 QOUT 0 1
.csparam cs_vddl={vddl}
.control
dc Vx -0.09 0.1 0.005
let rn = 0.25*cs_vddl/(-i(Vrn))
let rx = 0.1/(-i(Vrxa))
let x = v(INP) - v(INM)
let g = (1/3)*rn/(2*0.25*cs_vddl)
let ieq = g*(x/rx)*(x/rx)
let iout = i(Vmeas)
let iout_na = 1e9*iout
let ieq_na = 1e9*ieq
let err = 100*abs(iout - ieq)/(ieq + 1e-15)
meas dc iout_0_na find iout_na at=0
meas dc qa_v find v(xdut.qa) at=0
meas dc nr_v find v(xdut.nr) at=0
meas dc s1_v find v(xdut.s1) at=0
meas dc s2_v find v(xdut.s2) at=0
meas dc iout_m80_na find iout_na at=-0.08
meas dc ieq_m80_na find ieq_na at=-0.08
meas dc iout_m40_na find iout_na at=-0.04
meas dc ieq_m40_na find ieq_na at=-0.04
meas dc iout_p45_na find iout_na at=0.045
meas dc ieq_p45_na find ieq_na at=0.045
meas dc iout_p90_na find iout_na at=0.09
meas dc ieq_p90_na find ieq_na at=0.09
meas dc err_m80_pct find err at=-0.08
meas dc err_m40_pct find err at=-0.04
meas dc err_p45_pct find err at=0.045
meas dc err_p90_pct find err at=0.09
let e1 = err_m80_pct*(err_m80_pct ge err_m40_pct) + err_m40_pct*(err_m40_pct gt err_m80_pct)
let e2 = err_p45_pct*(err_p45_pct ge err_p90_pct) + err_p90_pct*(err_p90_pct gt err_p45_pct)
let term_err_pct = e1*(e1 ge e2) + e2*(e2 gt e1)
print term_err_pct
.endc
.end
