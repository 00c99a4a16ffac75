* main: sumwell's two channels at the corner, enabled, driving the ring's wells (make's main job)
* Prints vpw_v, vnw_v (the wells, averaged while the ring runs), eqn_v, eqp_v (the equation at
* this corner's own shift), xn_mv, yp_mv (that shift), err_mv (the larger distance from the
* clipped equation) and ring_mhz. The channels are enabled by bench sources from the start
* (the steady state that the sequencer leads to), the ring at a maximum step of 5 ps (tmax;
* the last .param tmax wins); the whole-circuit run with the sequencer
* is the channel bench (rows main_tt, main_corners). benches/spread.py runs this deck under
* each process's header for its 'with sumwell' frequencies, so it has no .end of its own.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sw_channel_pw.spice
.include ../cells/sw_channel_nw.spice
.param t_ring=2n
.include common/channels.spice
.include common/equation.spice
Vdv DVN 0 0
Edvp DVP 0 DVN 0 1
.param tmax=5p
.tran 5p 40n 0 {tmax}
.meas tran vpw_v avg v(PWL) from=4n to=40n
.meas tran vnw_v avg v(NWL) from=4n to=40n
.meas tran eqn_v find v(EQN) at=40n
.meas tran eqp_v find v(EQP) at=40n
.meas tran tgn find v(TGN) at=40n
.meas tran tgp find v(TGP) at=40n
.meas tran xn_mv find par('v(XN)*1000') at=40n
.meas tran yp_mv find par('v(YP)*1000') at=40n
.meas tran errpw_mv param='abs(vpw_v-tgn)*1000'
.meas tran errnw_mv param='abs(vnw_v-tgp)*1000'
.meas tran err_mv param='max(errpw_mv,errnw_mv)'
.meas tran ring_t1 when v(RING)={vddl/2} rise=2 from=4n
.meas tran ring_t2 when v(RING)={vddl/2} rise=6 from=4n
.meas tran ring_mhz param='4/(ring_t2-ring_t1)/1e6'
