* pw_v3: the whole circuit through a VDDL outage with VDDA up and RST_N high (design deck, design review V3)
* VDDA and VNEG steady at the corner's values; VDDL at {vddl} from the start; EN rises at 0.1 us and the
* wells wake; at 2.0 us VDDL falls to 0 in 0.1 us, stays off to 2.4 us and returns from 0 in 0.3 us;
* RST_N and EN are VDDL-domain levels (they follow VDDL, through 200 Ohm); to 7 us. The references ask
* 0.35 V beyond both forward edges (the worst case for forward bias), as in range; 35 pF of each well's
* 50 pF lies between the wells, the rest to VSS (V2).
* Figures: pwell_max_v (highest VPW at either end of the 1 kOhm, whole run), nwell_fwd_v (most forward
* n-well bias, min(VNW) - VDDL at either end of the 1 kOhm, whole run: >= -0.4 V), relq_off_ns (VDDL
* starting to fall to RELQ below VDDA/2), relq_on_us (VDDL back above 1.2 V to RELQ above VDDA/2),
* pw_end_v, nw_end_v (the wells at 6.8 to 7 us: woken again, at their forward edges).
.include ../../model/fitted.spice
.include ../ring.spice
.include ../../cells/sumwell.spice
.param t_ring=1
.param dfwd=0.35
.param c_pwnw=35p
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 PWL(0 {vddl} 2.0u {vddl} 2.1u 0 2.4u 0 2.7u {vddl})
Vtn0 VTN0S 0 {vtn0 - dfwd}
Rtn0 VTN0S VTN0 1k
Vtp0 VDDL VTP0M {vtp0abs}
Vdp VTP0S VTP0M {dfwd}
Rtp0 VTP0S VTP0 1k
Brst RSTS 0 V = time > 20n ? v(VDDL) : 0
Rrst RSTS RST_N 200
Ben ENS 0 V = time > 100n ? v(VDDL) : 0
Ren ENS EN 200
.include ../common/top.spice
* measurement only
Bpwh PWH 0 V = max(v(PWL), v(VPW))
Bnwf NWF 0 V = min(v(NWL), v(VNW)) - v(VDDL)
Bhalf HALF 0 V = v(VDDA)/2
.control
tran 1n 7u
meas tran pwell_max_v max v(PWH)
meas tran nwell_fwd_v min v(NWF)
meas tran t_qoff when v(xdut.relq)=v(HALF) fall=1 from=1.9u
meas tran t_l12 when v(VDDL)=1.2 rise=1 from=2.4u
meas tran t_qon when v(xdut.relq)=v(HALF) rise=1 from=2.4u
meas tran pw_end_v avg v(PWL) from=6.8u to=7u
meas tran nw_end_v avg v(NWL) from=6.8u to=7u
meas tran pw_before_v avg v(PWL) from=1.8u to=2u
let relq_off_ns = (t_qoff - 2.0e-6)*1e9
let relq_on_us = (t_qon - t_l12)*1e6
print pwell_max_v nwell_fwd_v relq_off_ns relq_on_us pw_before_v pw_end_v nw_end_v
wrdata pw_v3.csv v(VDDL) v(PWL) v(VPW) v(NWL) v(VNW) v(xdut.relq) v(xdut.rel) v(xdut.rel_n) v(xdut.xpw.xamp.cg) v(xdut.xpw.xamp.cga)
.endc
.end
