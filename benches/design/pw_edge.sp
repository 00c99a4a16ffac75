* pw_edge: the p-well channel's forward and reverse edges, enabled from the start (design deck)
* Two p-well channels with sw_bias and sw_lvl_neg, enabled by bench levels, into 1 kOhm + 50 pF each:
* one with the references asking 0.35 V beyond the forward edge (VTN0 lowered 0.35 V from the fit's
* value), one asking 0.45 V beyond the reverse edge (VTN0 raised 0.45 V). From the operating point,
* 3 us of transient: fwd_edge_v, rev_edge_v (each well's mean over 2.5 to 3 us; forward edge 11/40
* VDDL = 0.385 V +-8 mV, reverse edge about -0.52 V) and fwd_drift_mv, rev_drift_mv (change from 2.0 to
* 3.0 us). Also lim_ld_v: the forward limit mirror's diode LD at the forward edge.
.include ../../model/fitted.spice
.include ../../cells/sw_channel_pw.spice
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
.subckt pw_on VTN0S PWL VDDA VNEG VDDL
Rtn0 VTN0S VTN0 1k
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Rrel VDDA REL 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
Xpw VTN0 VPW B_SN B_QN B_APW REL_N VDDL VDDA 0 VNEG sw_channel_pw
Rpw VPW PWL 1k
Cpw PWL 0 50p
.ends pw_on
Vtf VTNF 0 {vtn0 - 0.35}
Vtr VTNR 0 {vtn0 + 0.45}
Xf VTNF PWF VDDA VNEG VDDL pw_on
Xr VTNR PWR VDDA VNEG VDDL pw_on
.control
tran 1n 3u
meas tran fwd_edge_v avg v(PWF) from=2.5u to=3u
meas tran rev_edge_v avg v(PWR) from=2.5u to=3u
meas tran f2 find v(PWF) at=2u
meas tran f3 find v(PWF) at=3u
meas tran r2 find v(PWR) at=2u
meas tran r3 find v(PWR) at=3u
meas tran lim_ld_v find v(xf.xpw.xamp.ld) at=3u
let fwd_drift_mv = (f3 - f2)*1000
let rev_drift_mv = (r3 - r2)*1000
print fwd_edge_v rev_edge_v fwd_drift_mv rev_drift_mv lim_ld_v
.endc
.end
