* sw_amp_pw_offset (bench amp_pw): the p-well amplifier alone (signoff/sw_amp_pw.toml), its DC offset in its own loop
* The amplifier is closed as in the channel: through the p-well network sw_net_pw (kit res_high_po,
* A1 = RF/R1), SENSE on its output, loaded by 1 kOhm + 50 pF as the cluster's p-well. VSN and VTN0 are
* driven through 1 kOhm each (the top's source impedance); BIAS sinks the 10 uA of sw_bias; REL_N at
* VNEG (released). The differential input DV moves the output across -0.3, 0, +0.3 V, inside both
* limiter edges (-0.516 V, 0.385 V).
* Figures: vos_in_uv, the largest |v(SP) - v(SM)| over the three points (the amplifier's input offset
* in its loop), and vos_out_mv, that offset at the output: times the noise gain 1 + A1; vpw_mid_mv, the
* output at DV = 0 (the offset alone, no gain error); g2_mid, d2_mid, the first stage's two drains there.
.include ../model/fitted.spice
.include ../cells/sw_net_pw.spice
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vreln REL_N VNEG 0
Ibias BIAS VNEG 10u
Vtn0s TN0S 0 0.55
Rtn0 TN0S VTN0 1k
Vdv VSNS TN0S 0
Rsn VSNS VSN 1k
Xnet VSN VTN0 SP SM OUT 0 RXA RXA sw_net_pw
Vrx RXA 0 0
Xamp SP SM OUT OUT BIAS REL_N VDDL VDDA 0 VNEG sw_amp_pw
Rload OUT PWL 1k
Cload PWL 0 50p
.csparam cs_a1n={a1n}
.dc Vdv {-0.3/a1n} {0.3/a1n} {0.3/a1n}
.meas dc vos_in_uv max par('abs(v(SP) - v(SM))*1e6')
.meas dc vpw_lo find v(OUT) at={-0.3/a1n}
.meas dc vpw_hi find v(OUT) at={0.3/a1n}
.meas dc vpw_mid_mv find par('v(OUT)*1000') at=0
.meas dc g2_mid find v(xamp.G2) at=0
.meas dc d2_mid find v(xamp.D2) at=0
.meas dc vos_out_mv param='vos_in_uv*1e-3*(1 + a1n)'
.end
