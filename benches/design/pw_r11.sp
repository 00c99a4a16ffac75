* pw_r11: the largest voltage across any two terminals of each 1.8 V device in sw_amp_pw and sw_vddl_ok
* (design review R11: at most 1.95 V), over supply ramps, wake, clamp and a VDDL outage (design deck)
* The p-well channel with sw_bias, sw_vddl_ok and sw_lvl_neg as in sumwell (REL through sw_vddl_ok),
* 1 kOhm + 50 pF: VDDL 0 -> {vddl} in 0.3 us; VDDA and VNEG 0 -> corner in 0.3 us from 0.5 us;
* BIAS_EN at 1.0 us and REL at 1.3 us (VDDA-level, 1 ns edges, through 200 Ohm) (released once VDDL-good says so); REL falls at 4.5 us;
* VDDL drops to 0 in 0.1 us at 5.0 us and returns in 0.3 us at 5.4 us; to 7 us. The references ask
* 0.35 V beyond the forward edge. Run at ff_hot (VDDA 1.89 V, VNEG -0.84 V).
* Figures: one NAME_v a device (A_ for sw_amp_pw, K_ for sw_vddl_ok: the highest, over the run, of
* the largest difference between its terminals), r11_max_v (the highest of them all).
* The B lines and their measures are written by benches/design/r11_lines.py from the cells.
.include ../../model/fitted.spice
.include ../../cells/sw_channel_pw.spice
Vdda VDDA 0 PWL(0 0 0.5u 0 0.8u {vdd})
Vneg VNEG 0 PWL(0 0 0.5u 0 0.8u {vneg})
Vddl VDDL 0 PWL(0 0 0.3u {vddl} 5.0u {vddl} 5.1u 0 5.4u 0 5.7u {vddl})
Vtn0 VTN0S 0 {vtn0 - 0.35}
Rtn0 VTN0S VTN0 1k
Vbenp BENP 0 PWL(0 0 1.0u 0 1.001u 1)
Bben BENS 0 V = v(VDDA)*v(BENP)
Rben BENS BIAS_EN 200
Vrelp RELP 0 PWL(0 0 1.3u 0 1.301u 1 4.5u 1 4.501u 0)
Brel RELS 0 V = v(VDDA)*v(RELP)
Rrel RELS REL 200
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xok VDDL REL RELQ VDDA 0 sw_vddl_ok
Xlvl RELQ REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Rpw VPW PWL 1k
Cpw PWL 0 50p
C_wrelq RELQ 0 30f
C_wreln REL_N 0 25f
* --- begin lines of r11_lines.py
BA_MQ A_MQ 0 V = max(0, v(xpw.xamp.nq)) - min(0, v(xpw.xamp.nq))
BA_MQT A_MQT 0 V = max(max(0, v(xpw.xamp.dt)), v(xpw.xamp.nq)) - min(min(0, v(xpw.xamp.dt)), v(xpw.xamp.nq))
BA_MQS A_MQS 0 V = max(max(0, v(xpw.xamp.nq)), v(xpw.xamp.okr)) - min(min(0, v(xpw.xamp.nq)), v(xpw.xamp.okr))
BA_MD1 A_MD1 0 V = max(max(max(0, v(xpw.xamp.do)), v(xpw.xamp.dt)), v(xpw.xamp.va)) - min(min(min(0, v(xpw.xamp.do)), v(xpw.xamp.dt)), v(xpw.xamp.va))
BA_MD2 A_MD2 0 V = max(max(max(0, v(xpw.xamp.dg)), v(xpw.xamp.dt)), v(xpw.xamp.ra14)) - min(min(min(0, v(xpw.xamp.dg)), v(xpw.xamp.dt)), v(xpw.xamp.ra14))
BA_MDL2 A_MDL2 0 V = max(v(VDDL), v(xpw.xamp.dg)) - min(v(VDDL), v(xpw.xamp.dg))
BA_MDL1 A_MDL1 0 V = max(max(v(VDDL), v(xpw.xamp.dg)), v(xpw.xamp.do)) - min(min(v(VDDL), v(xpw.xamp.dg)), v(xpw.xamp.do))
BA_MD3 A_MD3 0 V = max(max(v(VDDL), v(xpw.xamp.do)), v(xpw.xamp.okr)) - min(min(v(VDDL), v(xpw.xamp.do)), v(xpw.xamp.okr))
BA_MNGP A_MNGP 0 V = max(max(v(VDDL), v(xpw.xamp.ng)), v(xpw.xamp.okr)) - min(min(v(VDDL), v(xpw.xamp.ng)), v(xpw.xamp.okr))
BA_MNGN A_MNGN 0 V = max(max(0, v(xpw.xamp.ng)), v(xpw.xamp.okr)) - min(min(0, v(xpw.xamp.ng)), v(xpw.xamp.okr))
BK_MPB K_MPB 0 V = max(v(VDDA), v(xok.pb)) - min(v(VDDA), v(xok.pb))
BK_MPT K_MPT 0 V = max(max(v(VDDA), v(xok.ct)), v(xok.pb)) - min(min(v(VDDA), v(xok.ct)), v(xok.pb))
BK_MP2 K_MP2 0 V = max(max(v(VDDA), v(xok.do)), v(xok.pb)) - min(min(v(VDDA), v(xok.do)), v(xok.pb))
BK_MPC K_MPC 0 V = max(max(v(VDDA), v(xok.pb)), v(xok.t)) - min(min(v(VDDA), v(xok.pb)), v(xok.t))
BK_MC1 K_MC1 0 V = max(max(v(xok.c), v(xok.ct)), v(xok.vl)) - min(min(v(xok.c), v(xok.ct)), v(xok.vl))
BK_MC2 K_MC2 0 V = max(max(v(xok.ct), v(xok.dm)), v(xok.vr)) - min(min(v(xok.ct), v(xok.dm)), v(xok.vr))
BK_MN2 K_MN2 0 V = max(0, v(xok.dm)) - min(0, v(xok.dm))
BK_MN1 K_MN1 0 V = max(max(0, v(xok.c)), v(xok.dm)) - min(min(0, v(xok.c)), v(xok.dm))
BK_MN3 K_MN3 0 V = max(max(0, v(xok.c)), v(xok.do)) - min(min(0, v(xok.c)), v(xok.do))
BK_MIDP K_MIDP 0 V = max(max(v(VDDA), v(xok.do)), v(xok.don)) - min(min(v(VDDA), v(xok.do)), v(xok.don))
BK_MIDN K_MIDN 0 V = max(max(0, v(xok.do)), v(xok.don)) - min(min(0, v(xok.do)), v(xok.don))
BK_ND K_ND 0 V = max(max(0, v(xok.don)), v(xok.t)) - min(min(0, v(xok.don)), v(xok.t))
BK_MO1P K_MO1P 0 V = max(max(v(VDDA), v(xok.t)), v(xok.tq)) - min(min(v(VDDA), v(xok.t)), v(xok.tq))
BK_MO1N K_MO1N 0 V = max(max(0, v(xok.t)), v(xok.tq)) - min(min(0, v(xok.t)), v(xok.tq))
BK_MO2P K_MO2P 0 V = max(max(v(VDDA), v(xok.ok)), v(xok.tq)) - min(min(v(VDDA), v(xok.ok)), v(xok.tq))
BK_MO2N K_MO2N 0 V = max(max(0, v(xok.ok)), v(xok.tq)) - min(min(0, v(xok.ok)), v(xok.tq))
BK_MAP1 K_MAP1 0 V = max(max(v(REL), v(VDDA)), v(xok.rgb)) - min(min(v(REL), v(VDDA)), v(xok.rgb))
BK_MAP2 K_MAP2 0 V = max(max(v(VDDA), v(xok.ok)), v(xok.rgb)) - min(min(v(VDDA), v(xok.ok)), v(xok.rgb))
BK_MAN1 K_MAN1 0 V = max(max(max(0, v(xok.na)), v(xok.ok)), v(xok.rgb)) - min(min(min(0, v(xok.na)), v(xok.ok)), v(xok.rgb))
BK_MAN2 K_MAN2 0 V = max(max(0, v(REL)), v(xok.na)) - min(min(0, v(REL)), v(xok.na))
BK_MAIP K_MAIP 0 V = max(max(v(RELQ), v(VDDA)), v(xok.rgb)) - min(min(v(RELQ), v(VDDA)), v(xok.rgb))
BK_MAIN K_MAIN 0 V = max(max(0, v(RELQ)), v(xok.rgb)) - min(min(0, v(RELQ)), v(xok.rgb))
* --- end lines of r11_lines.py
.control
tran 1n 7u
* --- begin lines of r11_lines.py
meas tran a_mq_v max v(A_MQ)
meas tran a_mqt_v max v(A_MQT)
meas tran a_mqs_v max v(A_MQS)
meas tran a_md1_v max v(A_MD1)
meas tran a_md2_v max v(A_MD2)
meas tran a_mdl2_v max v(A_MDL2)
meas tran a_mdl1_v max v(A_MDL1)
meas tran a_md3_v max v(A_MD3)
meas tran a_mngp_v max v(A_MNGP)
meas tran a_mngn_v max v(A_MNGN)
meas tran k_mpb_v max v(K_MPB)
meas tran k_mpt_v max v(K_MPT)
meas tran k_mp2_v max v(K_MP2)
meas tran k_mpc_v max v(K_MPC)
meas tran k_mc1_v max v(K_MC1)
meas tran k_mc2_v max v(K_MC2)
meas tran k_mn2_v max v(K_MN2)
meas tran k_mn1_v max v(K_MN1)
meas tran k_mn3_v max v(K_MN3)
meas tran k_midp_v max v(K_MIDP)
meas tran k_midn_v max v(K_MIDN)
meas tran k_nd_v max v(K_ND)
meas tran k_mo1p_v max v(K_MO1P)
meas tran k_mo1n_v max v(K_MO1N)
meas tran k_mo2p_v max v(K_MO2P)
meas tran k_mo2n_v max v(K_MO2N)
meas tran k_map1_v max v(K_MAP1)
meas tran k_map2_v max v(K_MAP2)
meas tran k_man1_v max v(K_MAN1)
meas tran k_man2_v max v(K_MAN2)
meas tran k_maip_v max v(K_MAIP)
meas tran k_main_v max v(K_MAIN)
let r11_max_v = a_mq_v
let r11_max_v = r11_max_v + (a_mqt_v - r11_max_v) * (a_mqt_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_mqs_v - r11_max_v) * (a_mqs_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_md1_v - r11_max_v) * (a_md1_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_md2_v - r11_max_v) * (a_md2_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_mdl2_v - r11_max_v) * (a_mdl2_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_mdl1_v - r11_max_v) * (a_mdl1_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_md3_v - r11_max_v) * (a_md3_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_mngp_v - r11_max_v) * (a_mngp_v gt r11_max_v)
let r11_max_v = r11_max_v + (a_mngn_v - r11_max_v) * (a_mngn_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mpb_v - r11_max_v) * (k_mpb_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mpt_v - r11_max_v) * (k_mpt_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mp2_v - r11_max_v) * (k_mp2_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mpc_v - r11_max_v) * (k_mpc_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mc1_v - r11_max_v) * (k_mc1_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mc2_v - r11_max_v) * (k_mc2_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mn2_v - r11_max_v) * (k_mn2_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mn1_v - r11_max_v) * (k_mn1_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mn3_v - r11_max_v) * (k_mn3_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_midp_v - r11_max_v) * (k_midp_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_midn_v - r11_max_v) * (k_midn_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_nd_v - r11_max_v) * (k_nd_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mo1p_v - r11_max_v) * (k_mo1p_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mo1n_v - r11_max_v) * (k_mo1n_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mo2p_v - r11_max_v) * (k_mo2p_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_mo2n_v - r11_max_v) * (k_mo2n_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_map1_v - r11_max_v) * (k_map1_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_map2_v - r11_max_v) * (k_map2_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_man1_v - r11_max_v) * (k_man1_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_man2_v - r11_max_v) * (k_man2_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_maip_v - r11_max_v) * (k_maip_v gt r11_max_v)
let r11_max_v = r11_max_v + (k_main_v - r11_max_v) * (k_main_v gt r11_max_v)
* --- end lines of r11_lines.py
print r11_max_v
.endc
.end
