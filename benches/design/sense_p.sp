* sense_p: sw_sense_p alone against its replica, at the corner: `signoff sim
* benches/design/sense.toml sense_p --corner C` (C = tt, ss_cold, ff_hot; --at temp=125 for 125 C).
* The sensor from an ideal 10 uA, its output loaded by the n-well network's R1 + RF to VDDL (the fit's
* network_load_ohm); the replica one unit (model/fitted.spice: wup, lup) at the fit's unit current iup.
* Prints vsp_v, vsp_rep_mv (VSP less the replica's drain: the sensor's error against the definition,
* in mV; positive reads |Vtp| low) and leg_mv (VSP less unit 1's drain: the legs' drop plus unit 1's
* own mismatch-free difference).
.include ../../model/fitted.spice
.param rnet=1.2452e6
Vl VDDL 0 1.4
Ibp 0 BSP 10u
Xsp VSP BSP VDDL 0 sw_sense_p
Rnp VSP VDDL {rnet}
Irep REP 0 {iup}
* W and L written out as in benches/common/channels.spice (the kit's bins meet at W = 1, L = 0.15 um)
Xrep REP REP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.control
op
let vsp_v = v(VSP)
let vsp_rep_mv = (v(VSP) - v(REP))*1000
let leg_mv = (v(VSP) - v(xsp.p1))*1000
print vsp_v vsp_rep_mv leg_mv
.endc
.end
