* wake: the whole circuit from EN rising to both wells settled within 10 mV, at the 50 pF nodes
* Figures: wake.pwell_settle_us, wake.nwell_settle_us (benches/settle.py, from wake.csv): from
* EN rising to the last instant that each well lies more than 10 mV from its final value, the
* enabled steady state of an identical channel pair held enabled from the start beside it
* (common/steady.spice), so that a slow tail is not taken for a final value;
* the low and high levels of each level-shifted signal (R8): ben_lo_v/ben_hi_v (BIAS_EN),
* rel_lo_v/rel_hi_v (REL), reln_lo_v/reln_hi_v (REL_N, VNEG..VDDA).
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_en=100n t_ring=10u ss_dn=0 ss_dp=0
.include common/stim.spice
.include common/top.spice
.include common/steady.spice
* one transient, run from .control (a .tran line beside it would run the whole transient twice)
.control
tran 0.5n 3u
meas tran ben_lo_v find v(xdut.bias_en) at=90n
meas tran ben_hi_v find v(xdut.bias_en) at=3u
meas tran rel_lo_v find v(xdut.rel) at=90n
meas tran rel_hi_v find v(xdut.rel) at=3u
meas tran reln_lo_v find v(xdut.rel_n) at=3u
meas tran reln_hi_v find v(xdut.rel_n) at=90n
meas tran pwell_final_v find v(PWL_SS) at=3u
meas tran nwell_final_v find v(NWL_SS) at=3u
wrdata wake.csv v(PWL) v(NWL) v(PWL_SS) v(NWL_SS)
.endc
.end
