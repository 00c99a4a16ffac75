* curves: both channels in DC over a sweep of the references, written out for the datasheet's
* transfer curves (make plots; no row). Records curves.csv: for each DV, VPW, x, the clipped
* equation for the p-well, VNW, y and the clipped equation for the n-well.
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sw_channel_pw.spice
.include ../cells/sw_channel_nw.spice
.param t_ring=1
.include common/channels.spice
.include common/equation.spice
Vdv DVN 0 0
Edvp DVP 0 DVN 0 1
.control
dc Vdv -0.45 0.45 0.005
wrdata curves.csv v(PWL) v(XN) v(TGN) v(NWL) v(YP) v(TGP)
let points = length(v(PWL))
print points
.endc
.end
