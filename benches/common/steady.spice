* A second sumwell channel pair beside the sequenced one, enabled from the start
* (common/pair.spice: sw_bias, sw_lvl_neg, both channels, the same supplies and reference
* values, its own loads): it sits at the enabled steady state from t = 0, so its wells are the final
* values that the sequenced wells settle to (nodes PWL_SS, NWL_SS). Needs the supplies
* VDDA, VNEG, VDDL and .params ss_dn, ss_dp: its references are VTN0 + ss_dn and
* VTP0 + ss_dp (x down by ss_dn, y up by ss_dp).
Vtn0_ss VTN0S_SS 0 {vtn0 + ss_dn}
Vtp0_ss VDDL VTP0S_SS {vtp0abs - ss_dp}
.include pair.spice
Xpair_ss VTN0S_SS VTP0S_SS PWL_SS NWL_SS VDDA VNEG VDDL enabled_pair
