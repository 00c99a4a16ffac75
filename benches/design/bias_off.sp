* bias_off: sw_bias alone (design deck, no rows): how long its lines keep their current after BIAS_EN
* falls, and how soon they carry it after BIAS_EN rises. BIAS_EN comes from the kit's level shifter
* (lpflow_lsbuf_lh_isowell_tap_4, as in the top) driven from VDDL with 1 ns edges through 200 Ohm; IBIAS
* 10 uA from VDDA with 10 MOhm beside it; each sink line into a pfet_g5v0d10v5 diode W/L 20/2 at VDDA
* (a block's bias diode), B_SP into an nfet_01v8 diode W/L 10/2. BIAS_EN rises at 0.2 us, falls at
* 1.0 us, rises again at 2.0 us; to 3.0 us.
* Figures: t_off_ns (BIAS_EN through VDDA/2 falling to the B_APW line under 5 uA), t_off90_ns (to under
* 9 uA: the first tenth lost), t_on_ns (BIAS_EN through VDDA/2 rising to B_APW over 9 uA), i_on_ua
* (B_APW settled), i_off_na (B_APW at 1.9 us, off).
* Run: signoff sim benches/design/reset.toml bias_off --corner X
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Vin INS 0 PWL(0 0 0.2u 0 {0.2u+1n} {vddl} 1.0u {vddl} {1.0u+1n} 0 2.0u 0 {2.0u+1n} {vddl})
Rin INS BEN_L 200
Xls BEN_L VDDL 0 VDDA VDDA BIAS_EN sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
C_wben BIAS_EN 0 25f
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
XDSN DSN DSN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vsn DSN B_SN 0
XDQN B_QN B_QN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDQP B_QP B_QP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDAP DAP DAP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vap DAP B_APW 0
XDAN B_ANW B_ANW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDSP B_SP B_SP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* measurement only: half of VDDA
Bh HALF 0 V = v(VDDA)/2
.control
save BIAS_EN HALF IBIAS i(Vap) xbias.enb
tran 0.2n 3u
meas tran t_f when v(BIAS_EN)=v(HALF) fall=1
meas tran t_i5 when i(Vap)=5u fall=1 from=0.9u
meas tran t_i9 when i(Vap)=9u fall=1 from=0.9u
meas tran t_r when v(BIAS_EN)=v(HALF) rise=2
meas tran t_o9 when i(Vap)=9u rise=1 from=1.9u
meas tran i_on find i(Vap) at=0.95u
meas tran i_off find i(Vap) at=1.9u
let t_off_ns = (t_i5 - t_f)*1e9
let t_off90_ns = (t_i9 - t_f)*1e9
let t_on_ns = (t_o9 - t_r)*1e9
let i_on_ua = i_on*1e6
let i_off_na = i_off*1e9
print t_off_ns t_off90_ns t_on_ns i_on_ua i_off_na
wrdata bias_off.csv v(BIAS_EN) v(xbias.enb) v(IBIAS) i(Vap)
.endc
.end
