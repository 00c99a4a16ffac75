* vddl_ok: the VDDL-good detector alone (design deck), REL high throughout, VDDA steady
* VDDL: 0 -> {vddl} in 0.3 us from 0.2 us; falls to 0 in 0.1 us at 4.0 us; back from 0 in 0.3 us at
* 4.5 us; then a slow ramp down from 8 us to 0 at 12 us (the threshold) and back at 12.5 us.
* Figures: t_up_us (VDDL through 1.2 V to RELQ rising), t_dn_ns (VDDL starting to fall to RELQ
* falling), t_up2_us (second return), th_dn_v (VDDL where RELQ falls on the slow ramp),
* rq_lo_out_v (highest RELQ during the outage), i_vdda_ua (VDDA current with VDDL good).
.include ../../cells/sw_vddl_ok.spice
Vdda VDDA 0 {vdd}
Vddl VDDL 0 PWL(0 0 0.2u 0 0.5u {vddl} 4.0u {vddl} 4.1u 0 4.5u 0 4.8u {vddl} 8u {vddl} 12u 0 12.5u 0 12.8u {vddl})
Vrel RELS 0 {vdd}
Rrel RELS REL 200
Xok VDDL REL RELQ VDDA 0 sw_vddl_ok
Cl RELQ 0 50f
* measurement only: half of VDDA
Bhalf HALF 0 V = v(VDDA)/2
.control
tran 1n 15u
meas tran t_l1 when v(VDDL)=1.2 rise=1
meas tran t_q1 when v(RELQ)=v(HALF) rise=1
meas tran t_q2 when v(RELQ)=v(HALF) fall=1
meas tran t_l2 when v(VDDL)=1.2 rise=2
meas tran t_q3 when v(RELQ)=v(HALF) rise=2
meas tran t_q4 when v(RELQ)=v(HALF) fall=2
meas tran th_dn_v find v(VDDL) when v(RELQ)=v(HALF) fall=2
meas tran rq_lo_out_v max v(RELQ) from=4.05u to=4.8u
meas tran i_vdda avg i(Vdda) from=3u to=3.9u
let t_up_us = (t_q1 - t_l1)*1e6
let t_dn_ns = (t_q2 - 4.0e-6)*1e9
let t_up2_us = (t_q3 - t_l2)*1e6
let i_vdda_ua = -i_vdda*1e6
print t_up_us t_dn_ns t_up2_us th_dn_v rq_lo_out_v i_vdda_ua
wrdata vddl_ok.csv v(VDDL) v(RELQ) v(xok.c) v(xok.t) v(xok.tq) v(xok.do)
.endc
.end
