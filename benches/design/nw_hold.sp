* nw_hold: sw_amp_nw with its real load held in a reverse ask, steady supplies (design deck)
* Two copies of the n-well channel (benches/design/nw_chan.spice) at the corner's supplies,
* BIAS_EN from 0.05 us:
*   r: the references 0.45 V beyond the reverse edge from the start, REL at 0.45 us (released into
*      a reverse ask), held to 4.5 us;
*   s: the references at the corner's own shift, REL at 0.45 us, stepping in 0.1 us to 0.45 V beyond
*      the reverse edge at 1.5 us (a reverse step while enabled).
* Figures: hold_max_v, the highest VNW at any instant, pin or 50 pF node, in either copy (at most
* 1.6 V); hold_min_last_v, hold_max_last_v, hold_drift_mv: copy r's 50 pF node over the last 1 us
* (the steady reverse edge, at least 1.55 V, and its drift); step_end_v: copy s at 4.5 us.
.include ../../model/fitted.spice
.include nw_chan.spice
.param drev=0.45
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Vben BEN 0 PWL(0 0 0.05u 0 0.051u {vdd})
Vrel REL 0 PWL(0 0 0.45u 0 0.451u {vdd})
Vtp_r VDDL TPR {vtp0abs + drev}
Xr VDDA VDDL BEN REL TPR NWL_R nw_chan
Vdp DP 0 PWL(0 0 1.5u 0 1.6u {drev})
Vtp_s VDDL TPSM {vtp0abs}
Edp TPSM TPS DP 0 1
Xs VDDA VDDL BEN REL TPS NWL_S nw_chan
.control
tran 0.5n 4.5u
let hold_max_v = max(max(vecmax(v(xr.vnw)), vecmax(v(nwl_r))), max(vecmax(v(xs.vnw)), vecmax(v(nwl_s))))
meas tran hold_min_last_v min v(nwl_r) from=3.5u to=4.5u
meas tran hold_max_last_v max v(nwl_r) from=3.5u to=4.5u
let hold_drift_mv = 1000*(hold_max_last_v - hold_min_last_v)
meas tran step_end_v find v(nwl_s) at=4.49u
print hold_max_v hold_drift_mv
wrdata nw_hold.csv v(xr.vnw) v(nwl_r) v(xs.vnw) v(nwl_s) v(xr.xamp.g2c) v(xs.xamp.g2c)
.endc
.end
