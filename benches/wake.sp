* wake: the whole circuit from EN rising to both wells settled within 10 mV, at the 50 pF nodes
* Figures: wake.pwell_settle_us, wake.nwell_settle_us (benches/settle.py, from wake.csv);
* the low and high levels of each level-shifted signal (R8): ben_lo_v/ben_hi_v (BIAS_EN),
* rel_lo_v/rel_hi_v (REL), reln_lo_v/reln_hi_v (REL_N, VNEG..VDDA).
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_en=100n t_ring=10u
.include common/stim.spice
.include common/top.spice
.tran 0.5n 3u
.meas tran ben_lo_v find v(xdut.bias_en) at=90n
.meas tran ben_hi_v find v(xdut.bias_en) at=3u
.meas tran rel_lo_v find v(xdut.rel) at=90n
.meas tran rel_hi_v find v(xdut.rel) at=3u
.meas tran reln_lo_v find v(xdut.rel_n) at=3u
.meas tran reln_hi_v find v(xdut.rel_n) at=90n
.control
run
wrdata wake.csv v(PWL) v(NWL)
.endc
.end
