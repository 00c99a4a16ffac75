* reset_rel: the range bench's case 5 alone (benches/range.sp): RST_N falling while the wells are
* released and READY is high, with the release chain and the p-well amplifier's output stage recorded
* (design deck, no rows). Steady supplies from the operating point, the references at the fit's values
* (this corner's own shift), EN at 0.1 us, READY at 2.526 us, RST_N low from 2.681 us (3 ns before a
* rising CLK edge) to the end at 3.2 us; 35 pF of each well's 50 pF between the wells (V2).
* Figures: pw_before_v (VPW at the pin as RST_N falls), pw_max_v (highest VPW at either end of the
* 1 kOhm after RST_N falls), pw_pin_max_v and pw_node_max_v (at the pin and at the 50 pF node),
* t_above_ns (time VPW at the pin spends above 0.4 V), nw_min_v (lowest VNW at either end after
* RST_N falls), t_ready_us (READY rising), and the delays from RST_N falling through VDDL/2 to:
* BIAS_EN and REL through VDDA/2 (t_ben_ns, t_rel_ns), RELQ through VDDA/2 (t_relq_ns), REL_N
* through 0.5 V (t_reln_ns), the p-well clamp gate CG through 0 V (t_cg_ns), and sw_bias's nMOS
* mirror gate line IBIAS under 0.3 V, where the lines have lost their current (t_ib_ns).
* Run: signoff sim benches/design/reset.toml reset_rel --corner ss_cold
.include ../../model/fitted.spice
.include ../ring.spice
.include ../../cells/sumwell.spice
.param t_ring=1
.param t_rst=2.681u
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vtn0 VTN0S 0 {vtn0}
Rtn0 VTN0S VTN0 1k
Vtp0 VDDL VTP0S {vtp0abs}
Rtp0 VTP0S VTP0 1k
Vrst RSTS 0 PWL(0 0 20n 0 21n {vddl} {t_rst} {vddl} {t_rst+1n} 0)
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 0.1u 0 {0.1u+1n} {vddl})
Ren ENS EN 200
.include ../common/top.spice
.param c_pwnw=35p
* measurement only: VPW at the pin above 0.4 V (1) or not (0), half of VDDA, the
* higher VPW and the lower VNW of the two ends of each 1 kOhm
Babv ABV 0 V = v(VPW) > 0.4 ? 1 : 0
Bha HA 0 V = v(VDDA)/2
Bpwh PWH 0 V = max(v(PWL), v(VPW))
Bnwl NWLO 0 V = min(v(NWL), v(VNW))
.control
save ABV HA PWH NWLO VPW PWL VNW NWL RST_N READY xdut.bias_en xdut.rel xdut.relq xdut.rel_n
save xdut.xpw.xamp.cg IBIAS xdut.xpw.xamp.nds xdut.xpw.xamp.ld xdut.xpw.xamp.g2
tran 0.5n 3.2u
meas tran t_r when v(RST_N)=0.7 fall=1
meas tran t_b when v(xdut.bias_en)=v(HA) fall=1
meas tran t_l when v(xdut.rel)=v(HA) fall=1
meas tran t_q when v(xdut.relq)=v(HA) fall=1
meas tran t_n when v(xdut.rel_n)=0.5 rise=1 from=2.6u
meas tran t_c when v(xdut.xpw.xamp.cg)=0 rise=1 from=2.6u
meas tran t_i when v(IBIAS)=0.3 fall=1 from=2.6u
meas tran t_ready when v(READY)=0.7 rise=1
meas tran pw_pin_max_v max v(VPW) from=2.68u to=3.2u
meas tran pw_node_max_v max v(PWL) from=2.68u to=3.2u
meas tran pw_before_v find v(VPW) at=2.68u
meas tran nw_pin_min_v min v(VNW) from=2.68u to=3.2u
meas tran nw_node_min_v min v(NWL) from=2.68u to=3.2u
meas tran pw_max_v max v(PWH) from=2.68u to=3.2u
meas tran nw_min_v min v(NWLO) from=2.68u to=3.2u
meas tran t_abv integ v(ABV) from=2.68u to=3.2u
let t_above_ns = t_abv*1e9
let t_ben_ns = (t_b - t_r)*1e9
let t_rel_ns = (t_l - t_r)*1e9
let t_relq_ns = (t_q - t_r)*1e9
let t_reln_ns = (t_n - t_r)*1e9
let t_cg_ns = (t_c - t_r)*1e9
let t_ib_ns = (t_i - t_r)*1e9
let t_ready_us = t_ready*1e6
print pw_before_v pw_max_v pw_pin_max_v pw_node_max_v t_above_ns nw_min_v t_ready_us
print t_ben_ns t_rel_ns t_relq_ns t_reln_ns t_cg_ns t_ib_ns
wrdata reset_rel.csv v(VPW) v(PWL) v(VNW) v(NWL) v(xdut.bias_en) v(xdut.rel) v(xdut.rel_n) v(xdut.xpw.xamp.cg) v(IBIAS) v(xdut.xpw.xamp.nds) v(xdut.xpw.xamp.ld) v(xdut.xpw.xamp.g2)
.endc
.end
