* sumwell: the top of the direct adaptive body-bias generator (a parent: .included by the decks).
* Ports: VDDA VSS VNEG VDDL (supplies), CLK RST_N EN (VDDL logic in), READY (VDDL logic out),
* IBIAS (10 uA in from the bench), VTN0 VTP0 (references), VPW VNW (well outputs).
* The sequencer runs on VDDL; BIAS_EN and REL cross to VDDA through
* lpflow_lsbuf_lh_isowell_tap_4 (the _4 cell's SPICE has its pull-downs on a net
* that reaches no ground: R8); REL crosses on into VNEG..VDDA through sw_lvl_neg
* for the p-well amplifier's clamp. The release that the amplifiers and sw_lvl_neg see is
* RELQ = REL AND VDDL-good (sw_vddl_ok, VDDA domain): the shifter holds REL while VDDL is off, so
* a VDDL outage with VDDA up clamps both wells, and they are released again only after VDDL has
* been back above 1.2 V for 1.44 / 1.99 / 2.95 us at ff_hot / tt / ss_cold (design deck
* benches/design/vddl_ok.sp; design review V3).
.include sw_channel_pw.spice
.include sw_channel_nw.spice
.subckt sumwell VDDA VSS VNEG VDDL CLK RST_N EN READY IBIAS VTN0 VTP0 VPW VNW
Xseq CLK RST_N EN BIAS_EN_L REL_L READY VDDL VSS sumwell_seq
* level shifters: A LOWLVPWR VGND VPB VPWR X
Xls_bias BIAS_EN_L VDDL VSS VDDA VDDA BIAS_EN sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
Xls_rel REL_L VDDL VSS VDDA VDDA REL sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA VSS sw_bias
Xok VDDL REL RELQ VDDA VSS sw_vddl_ok
Xlvl RELQ REL_NEG REL_N VDDA VSS VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA VSS VNEG sw_channel_pw
Xnw VTP0 VNW B_SP B_QP B_ANW RELQ VDDL VDDA VSS sw_channel_nw
* estimated wire loads: logic and bias lines run about 200 to 400 um across the macro
C_wben BIAS_EN VSS 25f
C_wrel REL VSS 15f
C_wrelq RELQ VSS 30f
C_wreln REL_N VSS 25f
C_wbsn B_SN VSS 25f
C_wbsp B_SP VSS 30f
C_wbqn B_QN VSS 25f
C_wbqp B_QP VSS 30f
C_wbapw B_APW VSS 20f
C_wbanw B_ANW VSS 30f
.ends sumwell
