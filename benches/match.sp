* match: both channels in DC at a fixed sensed shift inside each range, for the mismatch samples
* Figures: match.pwell_mv, match.nwell_mv (VPW and VNW in mV at the wells; the row takes
* 3 sigma about the mean of 30 fixed-seed samples at typical).
* The references are set so that the shift that the controller sees at tt, 27 C is
* x = +50 mV and y = +50 mV (model/fit.py's xn_tt27 and yp_tt27): both wells mid-range.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sw_channel_pw.spice
.include ../cells/sw_channel_nw.spice
.include common/channels.spice
Vdvn DVN 0 {xn_tt27 - 0.05}
Vdvp DVP 0 {0.05 - yp_tt27}
.control
op
let pwell_mv = v(PWL)*1000
let nwell_mv = v(NWL)*1000
print pwell_mv nwell_mv
.endc
.end
