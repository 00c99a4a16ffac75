* nw_ramp: sw_amp_nw with its real load through supply ramps in each order (design deck)
* Three copies of the n-well channel (benches/design/nw_chan.spice), each on its own supplies, the
* references asking 0.35 V beyond the forward edge, BIAS_EN and REL at that copy's VDDA level
* (as the level shifters give them) through 1 kOhm, from the instants at which the top's sequencer
* and its VDDL-good detector would raise them (the amplifier's own VDDA-good detector decides the rest):
*   a (VDDL first): VDDL 0 to {vddl} in 0.3 us from 0.1 us, VDDA absent until 1.5 us, then
*     0 to {vdd} in 1.5 us (VDDA slow with VDDL up), held to 4.5 us; BIAS_EN and REL follow VDDA;
*   b (VDDA first): VDDA 0 to {vdd} in 0.3 us from 0.1 us, VDDL absent until 1.0 us, then 0 to
*     {vddl} in 0.3 us; BIAS_EN at 2.0 us and REL at 2.4 us (VDDL valid for 0.7 us, then N_BIAS);
*   c (VDDA slow, falling and back): both up in 0.3 us from 0.1 us, BIAS_EN with VDDA, REL at 0.8 us;
*     VDDA falls to 0 in 1.5 us from 1.2 us and rises again in 1.5 us from 2.7 us.
* Figures: fwd_{a,b,c}_v, the most forward bias VDDL - VNW at any instant, at the pin or at the
* 50 pF node (at most 0.4 V); nwx_err_{a,b,c}_mv, the worst |NWX - max(VDDA, VDDL)| while
* max(VDDA, VDDL) >= 1.0 V; nwx_err_all_{a,b,c}_mv the same from 0.6 V; idead_a_ua, the most
* current into VDDA while it is absent (case a, before 1.5 us; positive into the rail);
* nwx_max_v the highest NWX in any case (no 1.8 V device above 1.95 V).
.include ../../model/fitted.spice
.include nw_chan.spice
.param dfwd=0.35
* case a
Vdda_a VDDA_A 0 PWL(0 0 1.5u 0 3.0u {vdd})
Vddl_a VDDL_A 0 PWL(0 0 0.1u 0 0.4u {vddl})
Vtp_a VDDL_A TPA {vtp0abs - dfwd}
Xa VDDA_A VDDL_A VDDA_A VDDA_A TPA NWL_A nw_chan
* case b
Vdda_b VDDA_B 0 PWL(0 0 0.1u 0 0.4u {vdd})
Vddl_b VDDL_B 0 PWL(0 0 1.0u 0 1.3u {vddl})
Vtp_b VDDL_B TPB {vtp0abs - dfwd}
Bben_b BEN_B 0 V = v(VDDA_B)*min(1, max(0, (time - 2.0u)/1n))
Brel_b REL_B 0 V = v(VDDA_B)*min(1, max(0, (time - 2.4u)/1n))
Xb VDDA_B VDDL_B BEN_B REL_B TPB NWL_B nw_chan
* case c
Vdda_c VDDA_C 0 PWL(0 0 0.1u 0 0.4u {vdd} 1.2u {vdd} 2.7u 0 4.2u {vdd})
Vddl_c VDDL_C 0 PWL(0 0 0.1u 0 0.4u {vddl})
Vtp_c VDDL_C TPC {vtp0abs - dfwd}
Brel_c REL_C 0 V = v(VDDA_C)*min(1, max(0, (time - 0.8u)/1n))
Xc VDDA_C VDDL_C VDDA_C REL_C TPC NWL_C nw_chan
.control
tran 0.5n 4.5u
let mx_a = (v(vdda_a) gt v(vddl_a))*v(vdda_a) + (v(vdda_a) le v(vddl_a))*v(vddl_a)
let mx_b = (v(vdda_b) gt v(vddl_b))*v(vdda_b) + (v(vdda_b) le v(vddl_b))*v(vddl_b)
let mx_c = (v(vdda_c) gt v(vddl_c))*v(vdda_c) + (v(vdda_c) le v(vddl_c))*v(vddl_c)
let e_a = abs(v(xa.xamp.nwx) - mx_a)
let e_b = abs(v(xb.xamp.nwx) - mx_b)
let e_c = abs(v(xc.xamp.nwx) - mx_c)
let nwx_err_a_mv = 1000*vecmax(e_a*(mx_a ge 1.0))
let nwx_err_b_mv = 1000*vecmax(e_b*(mx_b ge 1.0))
let nwx_err_c_mv = 1000*vecmax(e_c*(mx_c ge 1.0))
let nwx_err_all_a_mv = 1000*vecmax(e_a*(mx_a ge 0.6))
let nwx_err_all_b_mv = 1000*vecmax(e_b*(mx_b ge 0.6))
let nwx_err_all_c_mv = 1000*vecmax(e_c*(mx_c ge 0.6))
let fa_pin = vecmax(v(vddl_a) - v(xa.vnw))
let fa_well = vecmax(v(vddl_a) - v(nwl_a))
let fb_pin = vecmax(v(vddl_b) - v(xb.vnw))
let fb_well = vecmax(v(vddl_b) - v(nwl_b))
let fc_pin = vecmax(v(vddl_c) - v(xc.vnw))
let fc_well = vecmax(v(vddl_c) - v(nwl_c))
let fwd_a_v = max(fa_pin, fa_well)
let fwd_b_v = max(fb_pin, fb_well)
let fwd_c_v = max(fc_pin, fc_well)
let idead_a_ua = 1e6*vecmax(i(vdda_a)*(time lt 1.5e-6))
let idead_amp_a_ua = 1e6*vecmax(v.xa.vam#branch*(time lt 1.5e-6))
let idead_dc_a_ua = 1e6*vecmax(v.xa.vam#branch*(time gt 1.0e-6)*(time lt 1.5e-6))
let nwx_max_v = max(max(vecmax(v(xa.xamp.nwx)), vecmax(v(xb.xamp.nwx))), vecmax(v(xc.xamp.nwx)))
meas tran nw_a_end find v(nwl_a) at=4.49u
meas tran nw_b_end find v(nwl_b) at=4.49u
meas tran nw_c_end find v(nwl_c) at=4.49u
print fwd_a_v fwd_b_v fwd_c_v fa_pin fa_well
print nwx_err_a_mv nwx_err_b_mv nwx_err_c_mv nwx_err_all_a_mv nwx_err_all_b_mv nwx_err_all_c_mv
print idead_a_ua idead_amp_a_ua idead_dc_a_ua nwx_max_v
wrdata nw_ramp.csv v(vddl_a) v(vdda_a) v(xa.vnw) v(nwl_a) v(xa.xamp.nwx) v(vddl_b) v(vdda_b) v(xb.vnw) v(nwl_b) v(xb.xamp.nwx) v(vddl_c) v(vdda_c) v(xc.vnw) v(nwl_c) v(xc.xamp.nwx) i(vdda_a) v.xa.vam#branch
.endc
.end
