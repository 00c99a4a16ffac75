* power_split: sumwell's blocks wired as in cells/sumwell.spice, each block's VDDA, VNEG and VDDL
* through its own 0 V source, so the power bench's rail figures split by block (design deck)
* Figures: <block>_uw, the average power of each block from all its rails over 2.5 to 3 us,
* and total_mw; the bench references and the sequencer are not in it (BIAS_EN and REL are
* driven at VDDA levels: BIAS_EN at 0.1 us, REL at 0.42 us, as the sequencer gives them).
.include ../../model/fitted.spice
.include ../../cells/sw_channel_pw.spice
.include ../../cells/sw_channel_nw.spice
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vtn0 VTN0S 0 {vtn0}
Rtn0 VTN0S VTN0 1k
Vtp0 VDDL VTP0S {vtp0abs}
Rtp0 VTP0S VTP0 1k
Vben BENS 0 PWL(0 0 0.1u 0 0.101u {vdd})
Rben BENS BIAS_EN 200
Vrel RELS 0 PWL(0 0 0.42u 0 0.421u {vdd})
Rrel RELS REL 200
Ibias VDDA_BIAS IBIAS 10u
Rbias VDDA_BIAS IBIAS 10meg
* one 0 V source a block and rail
Va_bias VDDA VDDA_BIAS 0
Va_ok   VDDA VDDA_OK 0
Vl_ok   VDDL VDDL_OK 0
Va_lvl  VDDA VDDA_LVL 0
Vn_lvl  VNEG VNEG_LVL 0
Va_sn   VDDA VDDA_SN 0
Va_qn   VDDA VDDA_QN 0
Vl_qn   VDDL VDDL_QN 0
Va_apw  VDDA VDDA_APW 0
Vn_apw  VNEG VNEG_APW 0
Vl_apw  VDDL VDDL_APW 0
Vl_sp   VDDL VDDL_SP 0
Va_qp   VDDA VDDA_QP 0
Vl_qp   VDDL VDDL_QP 0
Vl_netn VDDL VDDL_NETN 0
Va_anw  VDDA VDDA_ANW 0
Vl_anw  VDDL VDDL_ANW 0
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA_BIAS 0 sw_bias
Xok VDDL_OK REL RELQ VDDA_OK 0 sw_vddl_ok
Xlvl RELQ REL_NEG REL_N VDDA_LVL 0 VNEG_LVL sw_lvl_neg
* p-well channel (cells/sw_channel_pw.spice)
Xsn VSN B_SN VDDA_SN 0 sw_sense_n
Xqn VSN VTN0 SMP RXAP RXBP B_QN VDDL_QN VDDA_QN 0 sw_square_n
Xnetp VSN VTN0 SPP SMP VPW 0 RXAP RXBP sw_net_pw
Xapw SPP SMP VPW VPW B_APW REL_N VDDL_APW VDDA_APW 0 VNEG_APW sw_amp_pw
* n-well channel (cells/sw_channel_nw.spice)
Xsp VSP B_SP VDDL_SP 0 sw_sense_p
Xqp VTP0 VSP SMN RXAN RXBN B_QP VDDL_QP VDDA_QP 0 sw_square_p
Xnetn VSP VTP0 SPN SMN VNW VDDL_NETN RXAN RXBN sw_net_nw
Xanw SPN SMN VNW VNW B_ANW RELQ VDDL_ANW VDDA_ANW 0 sw_amp_nw
Rpw VPW PWL 1k
Cpw PWL 0 50p
Rnw VNW NWL 1k
Cnw NWL 0 50p
.tran 0.5n 3u
.meas tran bias_uw avg par('-v(VDDA)*i(Va_bias)*1e6') from=2.5u to=3u
.meas tran ok_uw avg par('-v(VDDA)*i(Va_ok)*1e6-v(VDDL)*i(Vl_ok)*1e6') from=2.5u to=3u
.meas tran lvl_uw avg par('-v(VDDA)*i(Va_lvl)*1e6-v(VNEG)*i(Vn_lvl)*1e6') from=2.5u to=3u
.meas tran sense_n_uw avg par('-v(VDDA)*i(Va_sn)*1e6') from=2.5u to=3u
.meas tran square_n_uw avg par('-v(VDDA)*i(Va_qn)*1e6-v(VDDL)*i(Vl_qn)*1e6') from=2.5u to=3u
.meas tran amp_pw_uw avg par('-v(VDDA)*i(Va_apw)*1e6-v(VNEG)*i(Vn_apw)*1e6-v(VDDL)*i(Vl_apw)*1e6') from=2.5u to=3u
.meas tran amp_pw_vneg_uw avg par('-v(VNEG)*i(Vn_apw)*1e6') from=2.5u to=3u
.meas tran sense_p_uw avg par('-v(VDDL)*i(Vl_sp)*1e6') from=2.5u to=3u
.meas tran square_p_uw avg par('-v(VDDA)*i(Va_qp)*1e6-v(VDDL)*i(Vl_qp)*1e6') from=2.5u to=3u
.meas tran net_nw_uw avg par('-v(VDDL)*i(Vl_netn)*1e6') from=2.5u to=3u
.meas tran amp_nw_uw avg par('-v(VDDA)*i(Va_anw)*1e6-v(VDDL)*i(Vl_anw)*1e6') from=2.5u to=3u
.meas tran amp_nw_vddl_uw avg par('-v(VDDL)*i(Vl_anw)*1e6') from=2.5u to=3u
.meas tran total_mw avg par('(-v(VDDA)*i(Vdda)-v(VNEG)*i(Vneg)-v(VDDL)*i(Vddl))*1000') from=2.5u to=3u
.meas tran vpw_v avg v(VPW) from=2.5u to=3u
.meas tran vnw_v avg v(VNW) from=2.5u to=3u
.end
