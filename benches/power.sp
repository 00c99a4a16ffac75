* power: average power from VDDA, VNEG and VDDL into sumwell, enabled and settled
* Figure: power.total_mw; pa_mw, pneg_mw, pl_mw by rail. The ring, the replicas and the
* bench references have supplies of their own; IBIAS's 10 uA comes from VDDA and counts.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_en=100n t_ring=10u
.include common/stim.spice
.include common/top.spice
.tran 0.5n 3u
.meas tran pa_mw avg par('-v(VDDA)*i(Vdda)*1000') from=2.5u to=3u
.meas tran pneg_mw avg par('-v(VNEG)*i(Vneg)*1000') from=2.5u to=3u
.meas tran pl_mw avg par('-v(VDDL)*i(Vddl)*1000') from=2.5u to=3u
.meas tran total_mw param='pa_mw+pneg_mw+pl_mw'
.end
