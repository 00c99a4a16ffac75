* wake_mm: the wake of the whole circuit at this corner's own shift, for the fixed-seed mismatch
* samples (the project's rows wake_mm_pwell, wake_mm_nwell: 30 samples at typical, each held to
* 0.4 V of forward bias; design review S4, V5)
* Figures: pwell_max_v, the highest VPW at either end of the 1 kOhm from EN rising to 2.5 us;
* nwell_min_v, the lowest VNW there (VDDL is steady at {vddl}, so VDDL - 0.4 V is the bound).
* No steady twin: these rows bound the excursion, not the settling time (the wake bench's).
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_en=100n t_ring=1
.include common/stim.spice
.include common/top.spice
.tran 0.5n 2.5u
.meas tran pw_max_well max v(PWL)
.meas tran pw_max_pin max v(VPW)
.meas tran nw_min_well min v(NWL)
.meas tran nw_min_pin min v(VNW)
.meas tran pwell_max_v param='max(pw_max_well,pw_max_pin)'
.meas tran nwell_min_v param='min(nw_min_well,nw_min_pin)'
.meas tran pwell_final_v find v(PWL) at=2.5u
.meas tran nwell_final_v find v(NWL) at=2.5u
.end
