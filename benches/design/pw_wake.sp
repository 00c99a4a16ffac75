* pw_wake: the p-well channel alone, bias enabled then released, into 1 kOhm + 50 pF (design deck)
* Figures: pw_min_v (the lowest VPW at the 50 pF node after release), pw_max_v (the highest),
* slew_vus (the steepest rise over 50 ns after release), settle_us (from REL rising to
* the last instant VPW lies more than 10 mV from the steady twin), final_v (the steady twin);
* REL falls again at 3.5 us: pin_max_v and reclamp_max_v (the highest VPW at the pin, over the run and
* after REL falls: the clamp's kick).
* BIAS_EN rises at 0.2 us and REL at 0.52 us (the sequencer's N_BIAS = 8 cycles at 25 MHz),
* each through 200 Ohm with 1 ns edges, as the level shifters give them. The reference VTN0 is
* moved by ss_dn (x down by it): ss_dn = 0 is the corner's own shift.
.include ../../model/fitted.spice
.include ../../cells/sw_channel_pw.spice
.param ss_dn=0
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vtn0 VTN0S 0 {vtn0 + ss_dn}
Vben BENS 0 PWL(0 0 0.2u 0 0.201u {vdd})
Rben BENS BIAS_EN 200
Vrel RELS 0 PWL(0 0 0.52u 0 0.521u {vdd} 3.5u {vdd} 3.501u 0)
Rrel RELS REL 200
.subckt pw_one VTN0S PWL BIAS_EN REL VDDA VNEG VDDL
Rtn0 VTN0S VTN0 1k
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Rpw VPW PWL 1k
Cpw PWL 0 50p
C_wrel REL 0 30f
C_wreln REL_N 0 25f
C_wbsp B_SP 0 30f
C_wbqp B_QP 0 30f
C_wbanw B_ANW 0 30f
.ends pw_one
Xdut VTN0S PWL BIAS_EN REL VDDA VNEG VDDL pw_one
Rss_ben VDDA BEN_SS 1k
Rss_rel VDDA REL_SS 1k
Xss VTN0S PWL_SS BEN_SS REL_SS VDDA VNEG VDDL pw_one
.control
tran 0.5n 4u
meas tran final_v avg v(PWL_SS) from=3u to=3.5u
meas tran pw_min_v min v(PWL) from=0.52u to=3.5u
meas tran pw_max_v max v(PWL) from=0.52u to=4u
meas tran pin_max_v max v(xdut.vpw) from=0.52u to=4u
meas tran reclamp_max_v max v(xdut.vpw) from=3.5u to=4u
let dvt = deriv(v(PWL))
meas tran slew_up_vus max dvt from=0.52u to=3.5u
let slew_vus = slew_up_vus/1e6
let err = abs(v(PWL) - final_v)
meas tran t_last when err=0.01 fall=last from=0.52u to=3.5u
let settle_us = (t_last - 0.52e-6)*1e6
print final_v pw_min_v pw_max_v pin_max_v reclamp_max_v slew_vus settle_us
wrdata pw_wake.csv v(PWL) v(xdut.vpw) v(xdut.xpw.xamp.ld) v(xdut.xpw.xamp.nds) v(xdut.xpw.xamp.g2) v(xdut.xpw.xamp.cg) v(xdut.xpw.xamp.rg) v(xdut.xpw.xamp.cga) v(xdut.b_apw) v(xdut.xpw.xamp.x) v(xdut.xpw.xamp.ds) v(xdut.xpw.xamp.d2) v(xdut.xpw.vsn) v(xdut.xpw.sm) v(xdut.xpw.sp)
.endc
.end
