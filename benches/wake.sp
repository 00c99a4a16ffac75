* wake: the whole circuit from EN rising to both wells settled within 10 mV, at the 50 pF nodes
* Three transients, one after another in .control (alterparam and reset between them), each
* of the whole circuit with its sequencer as kit cells, from EN rising at 100 ns to 2.5 us:
*   case 1 (own)     the references at the fit's nominal values: this corner's own Vt shift
*                    (at ss_cold and tt the forward limiter may hold one well);
*   case 2 (inside)  the references set from the sensor-unit replicas so that the shift that
*                    the controller sees is x = y = +50 mV at every corner: both targets lie
*                    inside the range, so each main loop wakes (design review L6);
*   case 3 (reverse) the references set so that x = y = -200 mV: both wells asked beyond their
*                    reverse edges, the release into a reverse ask (L2).
* Each case records wake_CASE.csv: VPW and VNW at the 50 pF nodes, then the same wells of an
* identical channel pair held enabled from the start on the same references (common/pair.spice),
* whose steady state is the final value (so that a slow tail is not taken for one).
* Figures (benches/settle.py, from the records): wake.pwell_settle_us, wake.nwell_settle_us,
* the slowest case of each well, and each case's time; the low and high levels of each
* level-shifted signal in case 1 (R8): ben_lo_v/ben_hi_v (BIAS_EN), rel_lo_v/rel_hi_v (REL),
* reln_lo_v/reln_hi_v (REL_N, VNEG..VDDA).
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_ring=1
* case 1; rm = 1 takes the references from the replicas, the shift then being xt
.param rm=0 xt=0.05
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
* bench references (outside the IP), each through 1 kOhm into sumwell (common/top.spice takes
* VTN0 and VTP0): VTN0 on VSS, VTP0 on VDDL (R7)
Bvtn0 VTN0S 0 V = {rm} > 0.5 ? v(REPN) - {xt} : {vtn0}
Bvtp0 VTP0S 0 V = {rm} > 0.5 ? v(REPP) + {xt} : v(VDDL) - {vtp0abs}
Rtn0 VTN0S VTN0 1k
Rtp0 VTP0S VTP0 1k
Vrst RSTS 0 PWL(0 0 20n 0 21n {vddl})
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 100n 0 101n {vddl})
Ren ENS EN 200
.include common/top.spice
* the steady twin: sw_bias, sw_lvl_neg and both channels enabled from the start, same references
.include common/pair.spice
Xpair_ss VTN0S VTP0S PWL_SS NWL_SS VDDA VNEG VDDL enabled_pair
.control
tran 0.5n 2.5u
meas tran ben_lo_v find v(xdut.bias_en) at=90n
meas tran ben_hi_v find v(xdut.bias_en) at=2.5u
meas tran rel_lo_v find v(xdut.rel) at=90n
meas tran rel_hi_v find v(xdut.rel) at=2.5u
meas tran reln_lo_v find v(xdut.rel_n) at=2.5u
meas tran reln_hi_v find v(xdut.rel_n) at=90n
wrdata wake_1.csv v(PWL) v(NWL) v(PWL_SS) v(NWL_SS)
alterparam rm=1
alterparam xt=0.05
reset
tran 0.5n 2.5u
wrdata wake_2.csv v(PWL) v(NWL) v(PWL_SS) v(NWL_SS)
alterparam xt=-0.2
reset
tran 0.5n 2.5u
wrdata wake_3.csv v(PWL) v(NWL) v(PWL_SS) v(NWL_SS)
.endc
.end
