* r11_fa: sw_amp_nw's forward edge amplifier (FA above VDDA) and the clamp-switch gates PDH at the instants of runs/r11.md
* The range bench's circuit and stimulus (benches/range.sp, its lines copied here) at case 4 (reverse hold) to 0.6 us
*   and case 2 (VDDA first) to 1.3 us. Figures: NODE_T, each node's voltage at the instant T, and NODE_max.
* Run: signoff sim benches/design/r11.toml r11_fa --corner ff_hot (design deck, no rows).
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
save vdda vddl xdut.bias_en vnw xdut.xnw.xamp.fa xdut.xnw.xamp.fb xdut.xnw.xamp.ft xdut.xnw.xamp.g2b xdut.xnw.xamp.cgn
save xdut.xnw.xamp.pdh xdut.xnw.xamp.hold xdut.xnw.xamp.nbb xdut.xnw.xamp.vreff xdut.xnw.xamp.g2a xdut.xnw.xamp.d2 xdut.xnw.xamp.vfr xdut.xnw.xamp.g2c
* case 4
alterparam l_init=1
alterparam a_init=1
alterparam a_up=1
alterparam a_ramp=1
alterparam r_on=20n
alterparam e_on=0.1u
alterparam ask0=0.45
reset
tran 1n 0.6u
foreach t 340n 350n 360n 370n 375n 380n 385n 390n 395n 400n 410n 420n
  meas tran vnw_$t find v(vnw) at=$t
  meas tran fa_$t find v(xdut.xnw.xamp.fa) at=$t
  meas tran fb_$t find v(xdut.xnw.xamp.fb) at=$t
  meas tran ft_$t find v(xdut.xnw.xamp.ft) at=$t
  meas tran g2b_$t find v(xdut.xnw.xamp.g2b) at=$t
  meas tran cgn_$t find v(xdut.xnw.xamp.cgn) at=$t
  meas tran pdh_$t find v(xdut.xnw.xamp.pdh) at=$t
  meas tran hold_$t find v(xdut.xnw.xamp.hold) at=$t
  meas tran vreff_$t find v(xdut.xnw.xamp.vreff) at=$t
end
meas tran fa_max max v(xdut.xnw.xamp.fa)
meas tran fa_tmax when v(xdut.xnw.xamp.fa)=1.95 rise=1
* case 2 (the range bench's settings)
alterparam l_init=0
alterparam a_init=0
alterparam ask0=-0.35
alterparam l_up=0.5u
alterparam l_off=1
alterparam l_on=2
alterparam a_up=0
alterparam a_ramp=0.3u
alterparam r_on=0.85u
alterparam r_pulse=1
alterparam e_on=0.9u
alterparam e_off=1
alterparam e_on2=2
reset
tran 1n 1.3u
foreach t 1.10u 1.15u 1.17u 1.18u 1.19u 1.20u 1.22u
  meas tran vdda_$t find v(vdda) at=$t
  meas tran pdh_$t find v(xdut.xnw.xamp.pdh) at=$t
  meas tran cgn_$t find v(xdut.xnw.xamp.cgn) at=$t
  meas tran g2a_$t find v(xdut.xnw.xamp.g2a) at=$t
  meas tran g2b_$t find v(xdut.xnw.xamp.g2b) at=$t
  meas tran g2c_$t find v(xdut.xnw.xamp.g2c) at=$t
  meas tran d2_$t find v(xdut.xnw.xamp.d2) at=$t
  meas tran nbb_$t find v(xdut.xnw.xamp.nbb) at=$t
  meas tran vfr_$t find v(xdut.xnw.xamp.vfr) at=$t
  meas tran bias_en_$t find v(xdut.bias_en) at=$t
end
meas tran pdh_max max v(xdut.xnw.xamp.pdh)
.endc
.end
