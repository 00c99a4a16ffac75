* eq: both channels in DC at this corner's own Vt shift and with the references swept across each output range
* Figures: eq.pwell_err_mv, eq.nwell_err_mv: the largest |well - equation| over the sweep,
* where the equation is clipped to the range (outside it, the shortfall from the edge asked for).
* DV = 0 is the corner's own shift; DV from -0.45 to +0.45 V moves x and y across both
* ranges on a 5 mV grid (about 28 mV of VPW a step, finer than the squared term it judges:
* design review L8), so the squared term is judged inside each range and near both edges at every corner.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sw_channel_pw.spice
.include ../cells/sw_channel_nw.spice
.param t_ring=1
.include common/channels.spice
.include common/equation.spice
Vdv DVN 0 0
Edvp DVP 0 DVN 0 1
.dc Vdv -0.45 0.45 0.005
.meas dc pwell_err_mv max par('abs(v(PWL)-v(TGN))*1000')
.meas dc nwell_err_mv max par('abs(v(NWL)-v(TGP))*1000')
.meas dc own_pw_mv find par('abs(v(PWL)-v(TGN))*1000') at=0
.meas dc own_nw_mv find par('abs(v(NWL)-v(TGP))*1000') at=0
.meas dc own_vpw find v(PWL) at=0
.meas dc own_vnw find v(NWL) at=0
.meas dc own_xn_mv find par('v(XN)*1000') at=0
.meas dc own_yp_mv find par('v(YP)*1000') at=0
.end
