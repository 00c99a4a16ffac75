* r11_probe: node voltages around the instants at which runs/r11.md (make r11) finds 1.8 V devices above 1.95 V
* The range bench's circuit and stimulus (benches/range.sp, its lines copied here) at two of its cases:
*   case 4 (reverse hold: steady supplies from the operating point, EN at 0.1 us, references 0.45 V beyond
*     both reverse edges), to 1 us: the n-well channel's inputs and the first stage's tail as the bias comes on;
*   case 1 (events), to 6.7 us: the release chain through the VDDL outage (VDDL falls 4.4 to 4.5 us, returns
*     4.9 to 5.2 us) and the re-release.
* Figures: NODE_T, each node's voltage at the instant T, for the nodes and instants of doc/notes/r11-whole-circuit-ff-hot.md.
* Run: signoff sim benches/design/r11.toml r11_probe --corner ff_hot (design deck, no rows).
.include ../../model/fitted.spice
.include ../ring.spice
.include ../../cells/sumwell.spice
.param t_ring=1
.param dfwd=0.35 drev=0.45
.param never=1
.param l_init=0 l_up=1n l_off=4.4u l_on=4.9u
.param a_init=0 a_up=0.5u a_ramp=1.5u
.param r_on=0.35u r_pulse=3.6u
.param e_on=0.4u e_off=3.0u e_on2=3.2u
.param ask0={-dfwd} t_rev={never}
Vdda VDDA 0 PWL(0 {a_init*vdd} {a_up} {a_init*vdd} {a_up+a_ramp} {vdd})
Vneg VNEG 0 PWL(0 {a_init*vneg} {a_up} {a_init*vneg} {a_up+a_ramp} {vneg})
Vddl VDDL 0 PWL(0 {l_init*vddl} {l_up} {l_init*vddl} {l_up+0.3u} {vddl} {l_off} {vddl} {l_off+0.1u} 0 {l_on} 0 {l_on+0.3u} {vddl})
* VTN0 = vtn0 + dn(t): x = x_corner - dn; VTP0 = VDDL - vtp0abs - dn(t): y = y_corner - dn
Vdn DN 0 PWL(0 {ask0} {t_rev} {ask0} {t_rev+0.1u} {drev})
Vtn0 VTN0M 0 {vtn0}
Edn VTN0S VTN0M DN 0 1
Rtn0 VTN0S VTN0 1k
Vtp0 VDDL VTP0M {vtp0abs}
Edp VTP0S VTP0M DN 0 -1
Rtp0 VTP0S VTP0 1k
Vrst RSTS 0 PWL(0 0 {r_on} 0 {r_on+1n} {vddl} {r_pulse} {vddl} {r_pulse+1n} 0 {r_pulse+40n} 0 {r_pulse+41n} {vddl})
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 {e_on} 0 {e_on+1n} {vddl} {e_off} {vddl} {e_off+1n} 0 {e_on2} 0 {e_on2+1n} {vddl})
Ren ENS EN 200
.include ../common/top.spice
.param c_pwnw=35p
.control
save vdda vddl xdut.bias_en_l xdut.rel_l xdut.rel xdut.relq xdut.xok.ok xdut.xls_rel.a_714_47#
save xdut.xnw.sp xdut.xnw.sm xdut.xnw.vsp xdut.xnw.xamp.tail xdut.xnw.xamp.g2a xdut.xnw.xamp.fa xdut.xnw.xamp.ft vnw xdut.xnw.xamp.relb
save xdut.bias_en xdut.xbias.pg xdut.xnw.xamp.pdh xdut.xnw.xamp.cgn xdut.xnw.xamp.hold
* case 4 first
alterparam l_init=1
alterparam a_init=1
alterparam a_up=1
alterparam a_ramp=1
alterparam r_on=20n
alterparam e_on=0.1u
alterparam ask0=0.45
reset
tran 0.5n 1u
foreach t 100n 200n 250n 280n 300n 320n 340n 354n 380n 400n 500n 800n
  meas tran bias_en_$t find v(xdut.bias_en) at=$t
  meas tran sp_$t find v(xdut.xnw.sp) at=$t
  meas tran sm_$t find v(xdut.xnw.sm) at=$t
  meas tran vsp_$t find v(xdut.xnw.vsp) at=$t
  meas tran tail_$t find v(xdut.xnw.xamp.tail) at=$t
  meas tran g2a_$t find v(xdut.xnw.xamp.g2a) at=$t
  meas tran fa_$t find v(xdut.xnw.xamp.fa) at=$t
  meas tran ft_$t find v(xdut.xnw.xamp.ft) at=$t
  meas tran vnw_$t find v(vnw) at=$t
  meas tran hold_$t find v(xdut.xnw.xamp.hold) at=$t
end
meas tran sp_max max v(xdut.xnw.sp)
meas tran vsp_max max v(xdut.xnw.vsp)
meas tran tail_max max v(xdut.xnw.xamp.tail)
* case 1
alterparam l_init=0
alterparam a_init=0
alterparam a_up=0.5u
alterparam a_ramp=1.5u
alterparam r_on=0.35u
alterparam e_on=0.4u
alterparam ask0=-0.35
reset
tran 1n 6.7u
foreach t 4.40u 4.45u 4.48u 4.50u 4.525u 4.55u 4.60u 6.50u 6.58u 6.60u 6.62u 6.65u
  meas tran vddl_$t find v(vddl) at=$t
  meas tran rel_l_$t find v(xdut.rel_l) at=$t
  meas tran a714_$t find v(xdut.xls_rel.a_714_47#) at=$t
  meas tran rel_$t find v(xdut.rel) at=$t
  meas tran relq_$t find v(xdut.relq) at=$t
  meas tran ok_$t find v(xdut.xok.ok) at=$t
  meas tran relb_$t find v(xdut.xnw.xamp.relb) at=$t
end
meas tran rel_l_min min v(xdut.rel_l) from=4.3u to=4.9u
meas tran relq_max max v(xdut.relq)
meas tran relb_min min v(xdut.xnw.xamp.relb)
.endc
.end
