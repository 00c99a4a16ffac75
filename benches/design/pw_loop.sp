* pw_loop: the p-well amplifier's loop gain into 1 kOhm + 50 pF and 1 kOhm + 5 pF (design deck)
* As benches/loop.sp (loop broken between OUT and SENSE: SENSE and the network driven through 1 TF
* by the AC source, a 1 TH choke closing the loop in DC; T = -v(OUT)/v(SENSE)), p-well channel only,
* at three operating points (shift +50 mV mid-range, +0.40 V beyond the forward edge, -0.40 V beyond
* the reverse edge), each with 50 pF and with 5 pF behind the 1 kOhm.
* Figures: pm_50p_deg, pm_5p_deg (the least phase margin of the three points for each load);
* pm_{mid,fwd,rev}_{50,5} and gbw_mid_50_hz for the record.
.include ../../model/fitted.spice
.subckt pw_loop_ch VDDA VNEG VDDL INJ OUTP params: xt=0 cl=50p
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Rrel VDDA REL 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Irepn VDDAR REPN {iun}
Vddar VDDAR 0 {vdd}
Xrepn REPN REPN 0 0 sky130_fd_pr__nfet_01v8 w={wun} l={lun} ad={wun*0.29} as={wun*0.29} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
Bvtn0 VTN0S 0 V = v(REPN) - {xt}
Rtn0 VTN0S VTN0 1k
Xsn VSN B_SN VDDA 0 sw_sense_n
Xqn VSN VTN0 SMN RXAN RXBN B_QN VDDL VDDA 0 sw_square_n
Xnn VSN VTN0 SPN SMN FBP 0 RXAN RXBN sw_net_pw
Xan SPN SMN OUTP FBP B_APW REL_N VDDL VDDA 0 VNEG sw_amp_pw
Lbp OUTP FBP 1T
Cbp FBP INJ 1T
Rlp OUTP PWL 1k
Clp PWL 0 {cl}
Cw1 VSN 0 15f
Cw3 SMN 0 6f
Cw5 FBP 0 20f
.ends pw_loop_ch
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vinj INJ 0 dc 0 ac 1
X1 VDDA VNEG VDDL INJ O1 pw_loop_ch xt=0.05 cl=50p
X2 VDDA VNEG VDDL INJ O2 pw_loop_ch xt=0.40 cl=50p
X3 VDDA VNEG VDDL INJ O3 pw_loop_ch xt=-0.40 cl=50p
X4 VDDA VNEG VDDL INJ O4 pw_loop_ch xt=0.05 cl=5p
X5 VDDA VNEG VDDL INJ O5 pw_loop_ch xt=0.40 cl=5p
X6 VDDA VNEG VDDL INJ O6 pw_loop_ch xt=-0.40 cl=5p
.control
ac dec 40 100 1g
meas ac gbw_mid_50_hz when vdb(o1)=0
meas ac p1 find vp(o1) when vdb(o1)=0
meas ac p2 find vp(o2) when vdb(o2)=0
meas ac p3 find vp(o3) when vdb(o3)=0
meas ac p4 find vp(o4) when vdb(o4)=0
meas ac p5 find vp(o5) when vdb(o5)=0
meas ac p6 find vp(o6) when vdb(o6)=0
let pm_mid_50 = p1*180/pi
let pm_fwd_50 = p2*180/pi
let pm_rev_50 = p3*180/pi
let pm_mid_5 = p4*180/pi
let pm_fwd_5 = p5*180/pi
let pm_rev_5 = p6*180/pi
let pm_50p_deg = min(min(pm_mid_50, pm_fwd_50), pm_rev_50)
let pm_5p_deg = min(min(pm_mid_5, pm_fwd_5), pm_rev_5)
print pm_mid_50 pm_fwd_50 pm_rev_50 pm_mid_5 pm_fwd_5 pm_rev_5 pm_50p_deg pm_5p_deg
.endc
.end
