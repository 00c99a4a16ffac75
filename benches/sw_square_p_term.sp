* sw_square_p_term: the n-well squarer alone (schematic), its square term against its design equation.
* Its job is IOUT = G*(y/RX)^2 with G = K*RN/(2*k*VDDL) (model/squarer.py: K = 1/3, k = 1/4 from
* the 6:2 divider, RN = 4 units), within 10 % of that equation (the architecture's squarer rule),
* IOUT sunk from the summing node SM (the n-well's term raises VNW).
* Drive: as in the channel, at the corner's own common mode: INM is the sensor's VSP (sw_sense_p on
* its sw_bias leg, IBIAS 10 uA), INP the reference at VSP + y through 1 kOhm (the bench's reference
* impedance; a VCVS copies VSP, loading nothing). Load: its own next stage, sw_net_nw (RX between
* RXA and RXB, SM taking IOUT, R1 to INP and RF to OUT held at VDDL, so SM sits near
* VDDL - RF/(R1+RF)*(VDDL - VSP) as the amplifier holds it). BIAS is sw_bias's B_QP leg.
* The equation is counted from the corner's own resistors: RN and RX are replicas of the same kit
* units (4 units with k*VDDL across; a second sw_net_nw's RX with 0.1 V across, body on VDDL).
* Figures: iout_<pt>_na (IOUT at y = -30, -15, +45, +90 mV: the n-well range is about -34 to
* +89 mV), ieq_<pt>_na (the equation there), err_<pt>_pct (|IOUT - equation| / equation there),
* term_err_pct (the largest of the four), iout_0_na (IOUT at y = 0, where the equation is 0) and
* vsp_v (the common mode).
.include ../model/fitted.spice
.include ../cells/sw_net_nw.spice
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN BIAS B_APW B_ANW VDDA 0 sw_bias
Xsp INM B_SP VDDL 0 sw_sense_p
Ecp SINM 0 INM 0 1
Vy SINP SINM 0
Rsp SINP INP 1k
Xdut INP INM IOUT RXA RXB BIAS VDDL VDDA 0 sw_square_p
Vmeas IOUT SM 0
Vout OUT 0 {vddl}
Xnet INM INP SP SM OUT VDDL RXA RXB sw_net_nw
* replicas for the equation: RN (4 units) and RX (the network's own)
XRN0 RNT rn1 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN1 rn1 rn2 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN2 rn2 rn3 0 sky130_fd_pr__res_high_po w=0.69 l=200
XRN3 rn3 0 0 sky130_fd_pr__res_high_po w=0.69 l=200
Vrn RNT 0 {0.25*vddl}
Vrxa QRXA 0 {vddl - vtp0abs + 0.1}
Vrxb QRXB 0 {vddl - vtp0abs}
* (RX's replica sits at the fit's VTP0 node: res_high_po moves by well under 1 % over the common modes)
Xrep QVSP QVTP0 QSP QSM QOUT VDDL QRXA QRXB sw_net_nw
Rq1 QVSP VDDL 1
Rq2 QVTP0 VDDL 1
Rq3 QOUT VDDL 1
.csparam cs_vddl={vddl}
.control
dc Vy -0.05 0.1 0.005
let rn = 0.25*cs_vddl/(-i(Vrn))
let rx = 0.1/(-i(Vrxa))
let y = v(INP) - v(INM)
let g = (1/3)*rn/(2*0.25*cs_vddl)
let ieq = g*(y/rx)*(y/rx)
let iout = -i(Vmeas)
let iout_na = 1e9*iout
let ieq_na = 1e9*ieq
let err = 100*abs(iout - ieq)/(ieq + 1e-15)
meas dc iout_0_na find iout_na at=0
meas dc vsp_v find v(INM) at=0
meas dc iout_m30_na find iout_na at=-0.03
meas dc ieq_m30_na find ieq_na at=-0.03
meas dc iout_m15_na find iout_na at=-0.015
meas dc ieq_m15_na find ieq_na at=-0.015
meas dc iout_p45_na find iout_na at=0.045
meas dc ieq_p45_na find ieq_na at=0.045
meas dc iout_p90_na find iout_na at=0.09
meas dc ieq_p90_na find ieq_na at=0.09
meas dc err_m30_pct find err at=-0.03
meas dc err_m15_pct find err at=-0.015
meas dc err_p45_pct find err at=0.045
meas dc err_p90_pct find err at=0.09
let e1 = err_m30_pct*(err_m30_pct ge err_m15_pct) + err_m15_pct*(err_m15_pct gt err_m30_pct)
let e2 = err_p45_pct*(err_p45_pct ge err_p90_pct) + err_p90_pct*(err_p90_pct gt err_p45_pct)
let term_err_pct = e1*(e1 ge e2) + e2*(e2 gt e1)
print term_err_pct
.endc
.end
