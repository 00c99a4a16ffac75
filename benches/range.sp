* range: the wells when the sensed shift asks for more than the output range, whole circuit
* Five transients at the corner's supplies, one after another in .control (alterparam and
* reset between them), each of the whole circuit with its sequencer as kit cells:
*   1 events: VDDL rises 0 to 1.4 V in 0.3 us with VDDA and VNEG absent (VDDL first, R6);
*     RST_N released at 0.35 us and EN high at 0.4 us while VDDA is absent; VDDA and VNEG rise
*     slowly (0.5 to 2.0 us) and the wake happens on the way; EN falls at 3.0 us and rises at
*     3.2 us; RST_N pulses low for 40 ns at 3.6 us; at 4.4 us VDDL drops to 0 in 0.1 us and
*     returns from 0 in 0.3 us at 4.9 us with VDDA up and RST_N high (design review V3); to 8 us.
*   2 vdda first: VDDA and VNEG up in 0.3 us, VDDL from 0 in 0.3 us at 0.5 us, EN at 0.9 us; to 4 us.
*   3 vdda slow: VDDL up from the start, EN at 0.4 us, VDDA and VNEG rise over 3 us from 0.5 us
*     (V4: the switched well must follow whichever supply is higher); to 5 us.
*   4 reverse hold: steady supplies from the operating point, EN at 0.1 us, the references
*     asking 0.45 V beyond both reverse edges from the start, held to 4.5 us (L4).
*   5 reset while released: steady supplies from the operating point, the references at the
*     fit's values (this corner's own shift: at ss_cold VPW sits at its forward edge), EN at
*     0.1 us; READY rises at 2.526 us; RST_N falls at 2.681 us, 3 ns before a rising CLK edge,
*     with EN still high, and stays low; to 3.0 us.
* Cases 1 to 3 ask 0.35 V beyond both forward edges throughout, at a maximum step of 1 ns (the
* fastest edges, 1 ns, are breakpoints); cases 4 and 5 at 0.5 ns (at 1 ns case 5 never raised
* REL at ff_hot: doc/notes/seq-flops-large-timestep.md). In every case 35 pF of each well's
* 50 pF lies between the wells (V2), the rest to VSS.
* Figures (the locked rows):
*   pwell_max_v   highest VPW, at either end of the 1 kOhm, at any instant of cases 1 to 3 and 5
*   nwell_min_v   most forward n-well bias of cases 1 to 3 and 5, VNW - VDDL at either end of the
*                 1 kOhm, written as the VNW it would be at VDDL = {vddl}
*   pwell_min_v   VPW settled in the reverse hold (its mean over 4.3 to 4.5 us)
*   nwell_max_v   VNW settled in the reverse hold
* Figures (the project's rows):
*   pwell_low_v   lowest VPW at any instant of any case (>= -0.55 V: L2)
*   nwell_high_v  highest VNW at any instant of any case (<= 1.6 V: L3)
*   pw_drift_mv, nw_drift_mv  |change| of each well over the hold's last 1 us (L4)
*   nwx_err_mv    largest |NWX - max(VDDA, VDDL)| while VDDA >= 1.6 V or VDDL >= 1.3 V (L1, V4)
*   nwx_max_v     highest NWX at any instant (R11: the 1.8 V devices in it see NWX - VSS)
.include ../model/fitted.spice
.include ring.spice
.include ../cells/sumwell.spice
.param t_ring=1
.param dfwd=0.35 drev=0.45
* case 1 (changed by alterparam for the others); "never" is a time past every run's end
.param never=1
.param l_init=0 l_up=1n l_off=4.4u l_on=4.9u
.param a_init=0 a_up=0.5u a_ramp=1.5u
.param r_on=0.35u r_pulse=3.6u r_low=40n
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
Vrst RSTS 0 PWL(0 0 {r_on} 0 {r_on+1n} {vddl} {r_pulse} {vddl} {r_pulse+1n} 0 {r_pulse+r_low} 0 {r_pulse+r_low+1n} {vddl})
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 {e_on} 0 {e_on+1n} {vddl} {e_off} {vddl} {e_off+1n} 0 {e_on2} 0 {e_on2+1n} {vddl})
Ren ENS EN 200
.include common/top.spice
.param c_pwnw=35p
* measurement only: the n-well forward bias as a VNW at nominal VDDL, and the switched well's error
Bnwf NWF 0 V = min(v(NWL), v(VNW)) - v(VDDL) + {vddl}
Bnwx NWXE 0 V = (v(VDDA) > 1.6 || v(VDDL) > 1.3) ? abs(v(xdut.xnw.xamp.nwx) - max(v(VDDA), v(VDDL))) : 0
Bpwh PWH 0 V = max(v(PWL), v(VPW))
Bpwl PWLO 0 V = min(v(PWL), v(VPW))
Bnwh NWH 0 V = max(v(NWL), v(VNW))
.control
set pw_max = -9
set nw_min = 9
set pw_low = 9
set nw_high = -9
set nwx_err = 0
set nwx_max = -9
foreach case 1 2 3 4 5
  if $case = 2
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
  end
  if $case = 3
    alterparam l_up=1n
    alterparam r_on=0.35u
    alterparam e_on=0.4u
    alterparam a_up=0.5u
    alterparam a_ramp=3u
    reset
  end
  if $case = 4
    alterparam l_init=1
    alterparam a_init=1
    alterparam a_up=1
    alterparam a_ramp=1
    alterparam r_on=20n
    alterparam e_on=0.1u
    alterparam ask0=0.45
    reset
  end
  if $case = 5
    alterparam ask0=0
    alterparam r_pulse=2.681u
    alterparam r_low=1
    reset
  end
  if $case = 1
    tran 1n 8u
  end
  if $case = 2
    tran 1n 4u
  end
  if $case = 3
    tran 1n 5u
  end
  if $case = 4
    tran 0.5n 4.5u
    * the reverse hold: settled values and drift over the last 1 us, kept for after case 5
    meas tran pw_hold avg v(PWL) from=4.3u to=4.5u
    meas tran nw_hold avg v(NWL) from=4.3u to=4.5u
    meas tran pw_a find v(PWL) at=3.5u
    meas tran pw_b find v(PWL) at=4.5u
    meas tran nw_a find v(NWL) at=3.5u
    meas tran nw_b find v(NWL) at=4.5u
    set hold_pw = "$&pw_hold"
    set hold_nw = "$&nw_hold"
    let pw_d = abs(pw_b - pw_a)*1000
    let nw_d = abs(nw_b - nw_a)*1000
    set pw_drift = "$&pw_d"
    set nw_drift = "$&nw_d"
  end
  if $case = 5
    tran 0.5n 3u
  end
  meas tran pwh max v(PWH)
  meas tran pwlo min v(PWLO)
  meas tran nwf min v(NWF)
  meas tran nwh max v(NWH)
  meas tran nxe max v(NWXE)
  meas tran nxm max v(xdut.xnw.xamp.nwx)
  echo case $case: highest VPW $&pwh, lowest VPW $&pwlo, most forward VNW $&nwf, highest VNW $&nwh, NWX error $&nxe, highest NWX $&nxm
  if $case <> 4
    if pwh > $pw_max
      set pw_max = "$&pwh"
    end
    if nwf < $nw_min
      set nw_min = "$&nwf"
    end
  end
  if pwlo < $pw_low
    set pw_low = "$&pwlo"
  end
  if nwh > $nw_high
    set nw_high = "$&nwh"
  end
  if nxe > $nwx_err
    set nwx_err = "$&nxe"
  end
  if nxm > $nwx_max
    set nwx_max = "$&nxm"
  end
end
* the reverse hold (case 4): settled values and drift over the last 1 us
let pwell_min_v = $hold_pw
let nwell_max_v = $hold_nw
let pw_drift_mv = $pw_drift
let nw_drift_mv = $nw_drift
let pwell_max_v = $pw_max
let nwell_min_v = $nw_min
let pwell_low_v = $pw_low
let nwell_high_v = $nw_high
let nwx_err_mv = $nwx_err*1000
let nwx_max_v = $nwx_max
print pwell_max_v nwell_min_v pwell_min_v nwell_max_v
print pwell_low_v nwell_high_v pw_drift_mv nw_drift_mv nwx_err_mv nwx_max_v
.endc
.end
