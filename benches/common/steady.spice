* A second sumwell channel pair beside the sequenced one, enabled from the start by bench
* sources (sw_bias, sw_lvl_neg, both channels, the same supplies and reference values, its
* own loads): it sits at the enabled steady state from t = 0, so its wells are the final
* values that the sequenced wells settle to (nodes PWL_SS, NWL_SS). Needs the supplies
* VDDA, VNEG, VDDL and .params ss_dn, ss_dp: its references are VTN0 + ss_dn and
* VTP0 + ss_dp (x down by ss_dn, y up by ss_dp).
Vtn0_ss VTN0S_SS 0 {vtn0 + ss_dn}
Rtn0_ss VTN0S_SS VTN0_SS 1k
Vtp0_ss VDDL VTP0S_SS {vtp0abs - ss_dp}
Rtp0_ss VTP0S_SS VTP0_SS 1k
Ibias_ss VDDA IBIAS_SS 10u
Rbias_ss VDDA IBIAS_SS 10meg
Rben_ss VDDA BIAS_EN_SS 1k
Rrel_ss VDDA REL_SS 1k
Xbias_ss IBIAS_SS BIAS_EN_SS B_SN_SS B_SP_SS B_QN_SS B_QP_SS B_APW_SS B_ANW_SS VDDA 0 sw_bias
Xlvl_ss REL_SS REL_NEG_SS REL_N_SS VDDA 0 VNEG sw_lvl_neg
Xpw_ss VTN0_SS VPW_SS B_SN_SS B_QN_SS B_APW_SS REL_N_SS VDDL VDDA 0 VNEG sw_channel_pw
Xnw_ss VTP0_SS VNW_SS B_SP_SS B_QP_SS B_ANW_SS REL_SS VDDL VDDA 0 sw_channel_nw
Rpw_ss VPW_SS PWL_SS 1k
Cpw_ss PWL_SS 0 50p
Rnw_ss VNW_SS NWL_SS 1k
Cnw_ss NWL_SS 0 50p
