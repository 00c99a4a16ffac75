* pw_v2: the p-well channel with VDDA and VNEG absent while VDDL rises 0 to {vddl} in 0.3 us (design deck)
* The well's 50 pF behind 1 kOhm: 35 pF of it to the n-well, taken as following VDDL (its clamp's
* best: the most charge it can couple), 15 pF to VSS (design review V2). BIAS_EN and REL low.
* VTN0 as in range: the references ask 0.35 V beyond the forward edge.
* Figures: pw_max_v (highest VPW at either end of the 1 kOhm), pin_at_04_v (VPW at the pin as VDDL
* reaches its top: the clamp's own drop, the rest of PWL being the ramp's current in the 1 kOhm).
.include ../../model/fitted.spice
.include ../../cells/sw_channel_pw.spice
Vdda VDDA 0 0
Vneg VNEG 0 0
Vddl VDDL 0 PWL(0 0 0.1u 0 0.4u {vddl})
Vtn0 VTN0S 0 {vtn0 - 0.35}
Rtn0 VTN0S VTN0 1k
Xbias IBIAS 0 B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Rib IBIAS 0 10meg
Xlvl 0 REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Rpw VPW PWL 1k
Cpw PWL 0 15p
Cpn PWL VDDL 35p
* measurement only
Bh PWH 0 V = max(v(PWL), v(VPW))
.control
tran 0.5n 1u
meas tran pw_max_v max v(PWH)
meas tran pin_at_04_v find v(VPW) at=0.4u
print pw_max_v pin_at_04_v
wrdata pw_v2.csv v(PWL) v(VPW) v(VDDL) v(xpw.xamp.cg)
.endc
.end
