* match: both channels in DC at a fixed sensed shift inside each range, for the mismatch samples
* Figures: match.pwell_mv, match.nwell_mv: the output error at the wells, VPW and VNW less
* the equation at that shift, in mV (the row takes 3 sigma about the mean of 30 fixed-seed
* samples at typical); for the breakdown, each sample's sensor outputs (vsn_mv, vsp_mv) and
* amplifier input offsets (vos_pw_mv, vos_nw_mv: SP - SM); and the same circuit again with the
* kit's mismatch switched off (alterparam MC_MM_SWITCH=0, reset), so that each sample also prints
* its shift from the mismatch-free value: vsn_shift_mv, vsp_shift_mv (the sensors: narrow
* parallel units read low on every die, design review V1; the project's rows bound the mean of
* 30 samples to 2 mV) and pwell_shift_mv, nwell_shift_mv (at the wells).
* The references are set so that the shift that the controller sees at tt, 27 C is
* x = +50 mV and y = +50 mV (model/fit.py's xn_tt27 and yp_tt27): both wells mid-range.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sw_channel_pw.spice
.include ../cells/sw_channel_nw.spice
.param t_ring=1
.include common/channels.spice
Vdvn DVN 0 {xn_tt27 - 0.05}
Vdvp DVP 0 {0.05 - yp_tt27}
* the law's values for .control (.csparam makes a .param a vector there)
.csparam cs_a1n={a1n} cs_a2n={a2n} cs_a1p={a1p} cs_a2p={a2p} cs_vddl={vddl}
.control
op
* the equation at x = y = +50 mV (no mismatch reaches the references)
let eqn = cs_a1n*0.05 - cs_a2n*0.05*0.05
let eqp = cs_vddl - (cs_a1p*0.05 - cs_a2p*0.05*0.05)
let pwell_mv = (v(PWL) - eqn)*1000
let nwell_mv = (v(NWL) - eqp)*1000
let vsn_mv = v(xpair.xpw.vsn)*1000
let vsp_mv = v(xpair.xnw.vsp)*1000
let vos_pw_mv = (v(xpair.xpw.sp) - v(xpair.xpw.sm))*1000
let vos_nw_mv = (v(xpair.xnw.sp) - v(xpair.xnw.sm))*1000
print pwell_mv nwell_mv vsn_mv vsp_mv vos_pw_mv vos_nw_mv
* the same circuit without mismatch
* (kept in shell variables, in uV: the next op makes a new plot)
let mm_pwl = v(PWL)*1e6
let mm_nwl = v(NWL)*1e6
let mm_vsn = v(xpair.xpw.vsn)*1e6
let mm_vsp = v(xpair.xnw.vsp)*1e6
set mm_pwl = "$&mm_pwl"
set mm_nwl = "$&mm_nwl"
set mm_vsn = "$&mm_vsn"
set mm_vsp = "$&mm_vsp"
alterparam mc_mm_switch=0
reset
op
let vsn_shift_mv = ($mm_vsn - v(xpair.xpw.vsn)*1e6)/1000
let vsp_shift_mv = ($mm_vsp - v(xpair.xnw.vsp)*1e6)/1000
let pwell_shift_mv = ($mm_pwl - v(PWL)*1e6)/1000
let nwell_shift_mv = ($mm_nwl - v(NWL)*1e6)/1000
print vsn_shift_mv vsp_shift_mv pwell_shift_mv nwell_shift_mv
.endc
.end
