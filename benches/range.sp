* range: the wells when the sensed shift asks for more than the output range, whole circuit
* Figures: range.pwell_max_v (the highest VPW at either end of the 1 kOhm, over the whole run)
* and range.nwell_min_v (the most forward n-well bias over the whole run, VNW - VDDL at either
* end of the 1 kOhm, written as the VNW it would be at VDDL = {vddl}: while VDDL itself ramps,
* the forward bias is what the row bounds); range.pwell_min_v and range.nwell_max_v (the most
* reverse bias reached while the references ask beyond the reverse edges: in the sequenced
* circuit's reverse window, or at the steady state of an identical channel pair enabled from
* the start with the same reverse ask, common/steady.spice, whichever goes further).
* One transient at the corner's supplies, the references asking forward beyond both ranges:
*   0 to 0.3 us      VDDL rises; VDDA and VNEG are absent (VDDL before VDDA, R6)
*   0.35 us, 0.4 us  RST_N released, EN rises: the sequencer runs while VDDA is absent
*   0.5 to 2.0 us    VDDA and VNEG rise slowly (1.5 us), the wake happens on the way
*   3.0 us, 3.2 us   EN falls and rises again (EN toggling)
*   3.6 us           RST_N pulses low for 40 ns mid-sequence (reset)
*   4.4 to 4.5 us    the references step to ask beyond both reverse edges, held to 5.2 us
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_ring=10u
.param dfwd=0.35 drev=0.45
.param ss_dn={drev} ss_dp={-drev}
Vdda VDDA 0 PWL(0 0 0.5u 0 2.0u {vdd})
Vneg VNEG 0 PWL(0 0 0.5u 0 2.0u {vneg})
Vddl VDDL 0 PWL(0 0 0.3u {vddl})
* VTN0 = vtn0 + dn(t): x = x_corner - dn; VTP0 = VDDL - vtp0abs + dp(t): y = y_corner + dp
Vdn DN 0 PWL(0 {-dfwd} 4.4u {-dfwd} 4.5u {drev})
Vtn0 VTN0M 0 {vtn0}
Edn VTN0S VTN0M DN 0 1
Rtn0 VTN0S VTN0 1k
Vdp DP 0 PWL(0 {dfwd} 4.4u {dfwd} 4.5u {-drev})
Vtp0 VDDL VTP0M {vtp0abs}
Edp VTP0S VTP0M DP 0 1
Rtp0 VTP0S VTP0 1k
Vrst RSTS 0 PWL(0 0 0.35u 0 0.351u {vddl} 3.6u {vddl} 3.601u 0 3.64u 0 3.641u {vddl})
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 0.4u 0 0.401u {vddl} 3.0u {vddl} 3.001u 0 3.2u 0 3.201u {vddl})
Ren ENS EN 200
.include common/top.spice
.include common/steady.spice
.tran 0.5n 5.2u
.meas tran pw_max_well max v(PWL)
.meas tran pw_max_pin max v(VPW)
.meas tran nw_min_well min par('v(NWL) - v(VDDL) + {vddl}')
.meas tran nw_min_pin min par('v(VNW) - v(VDDL) + {vddl}')
.meas tran pwell_max_v param='max(pw_max_well,pw_max_pin)'
.meas tran nwell_min_v param='min(nw_min_well,nw_min_pin)'
.meas tran pw_min_seq min v(PWL) from=4.5u to=5.2u
.meas tran nw_max_seq max v(NWL) from=4.5u to=5.2u
.meas tran pw_min_steady find v(PWL_SS) at=5.19u
.meas tran nw_max_steady find v(NWL_SS) at=5.19u
.meas tran pwell_min_v param='min(pw_min_seq,pw_min_steady)'
.meas tran nwell_max_v param='max(nw_max_seq,nw_max_steady)'
.meas tran pw_fwd_held find v(PWL) at=2.9u
.meas tran nw_fwd_held find v(NWL) at=2.9u
.end
