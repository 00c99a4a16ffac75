* channel: the whole circuit as transistors, enabled through its sequencer, ring running on the wells
* Figures: channel.err_mv (main_tt, main_corners): the larger of |VPW - equation| and
* |VNW - equation| at the cluster's wells once settled, averaged over the ring's last 20 ns;
* vpw_v, vnw_v, eqn_v, eqp_v, ring_mhz for the record. The ring runs from 2.975 us at a step of
* at most 5 ps (25 ns: its four periods and the wells' average; the step costs about 10 s a ns).
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_en=100n t_ring=2.975u
.include common/stim.spice
.include common/top.spice
.include common/equation.spice
* the ring's time step: a 1 V sawtooth on a node of its own (no connection to the IP or the
* ring) puts a breakpoint every 5 ps from t_ring on, so that no step exceeds 5 ps while the ring
* runs (design review L9), while the wake before it runs at up to 0.5 ns
Vbk BK 0 PWL(0 0 5p 1 r=0 td={t_ring})
Rbk BK 0 1meg
.tran 0.5n 3u
.meas tran vpw_v avg v(PWL) from=2.98u to=3u
.meas tran vnw_v avg v(NWL) from=2.98u to=3u
.meas tran eqn_v find v(EQN) at=2.999u
.meas tran eqp_v find v(EQP) at=2.999u
.meas tran tgn find v(TGN) at=2.999u
.meas tran tgp find v(TGP) at=2.999u
.meas tran xn_mv find par('v(XN)*1000') at=2.999u
.meas tran yp_mv find par('v(YP)*1000') at=2.999u
.meas tran errpw_mv param='abs(vpw_v-tgn)*1000'
.meas tran errnw_mv param='abs(vnw_v-tgp)*1000'
.meas tran err_mv param='max(errpw_mv,errnw_mv)'
.meas tran ready_v find v(READY) at=2.999u
.meas tran ring_t1 when v(RING)={vddl/2} rise=2 from=2.98u
.meas tran ring_t2 when v(RING)={vddl/2} rise=6 from=2.98u
.meas tran ring_mhz param='4/(ring_t2-ring_t1)/1e6'
.end
