* enabled_pair: sw_bias, sw_lvl_neg and both channels enabled by bench levels (BIAS_EN and
* REL tied to VDDA through 1 kOhm: the steady state that the sequencer leads to), the
* references through 1 kOhm from the nodes VTN0S and VTP0S, the IBIAS current (10 uA from
* VDDA, 10 MOhm beside it), and each well's 1 kOhm strap into 50 pF, whose node is the port
* PWL or NWL. A bench fixture, not a block of the IP; used by common/channels.spice and
* common/steady.spice.
.subckt enabled_pair VTN0S VTP0S PWL NWL VDDA VNEG VDDL
Rtn0 VTN0S VTN0 1k
Rtp0 VTP0S VTP0 1k
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Rrel VDDA REL 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Xnw VTP0 VNW B_SP B_QP B_ANW REL VDDL VDDA 0 sw_channel_nw
Rpw VPW PWL 1k
Cpw PWL 0 50p
Rnw VNW NWL 1k
Cnw NWL 0 50p
.ends enabled_pair
