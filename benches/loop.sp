* loop: loop gain of each well amplifier, broken at its output, in range and at each limiter edge
* Figures: loop.pwell_pm_deg, loop.nwell_pm_deg: the least phase margin of three operating
* points (the sensed shift mid-range at +50 mV, asking beyond the forward edge at +0.40 V,
* asking beyond the reverse edge at -0.40 V), each loop broken between the amplifier's OUT and
* SENSE, where the feedback network and the limiter's sense part from the output: OUT keeps
* its load (1 kOhm then 50 pF); SENSE and the network are driven through 1 TF by the AC
* source, and a 1 TH choke closes the loop in DC. Loop gain T = -v(OUT)/v(SENSE), so the
* phase margin is the phase of v(OUT) where |v(OUT)| = 1; gbw_* is the crossover frequency.
* The same three points with 5 pF behind the 1 kOhm give pwell_pm5_deg and nwell_pm5_deg.
.include ../model/fitted.spice
.subckt loop_ch VDDA VNEG VDDL INJ OUTP OUTN params: xt=0 cl=50p
* bias, enables and level shift as in the channel
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
Rben VDDA BIAS_EN 1k
Rrel VDDA REL 1k
Xbias IBIAS BIAS_EN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Xlvl REL REL_NEG REL_N VDDA 0 VNEG sw_lvl_neg
* references that put the sensed shift at xt whatever the corner: x = xt, y = xt
Irepn VDDAR REPN {iun}
Vddar VDDAR 0 {vdd}
Xrepn REPN REPN 0 0 sky130_fd_pr__nfet_01v8 w={wun} l={lun} ad={wun*0.29} as={wun*0.29} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
Irepp REPP 0 {iup}
* W and L written out, as in benches/common/channels.spice (the kit's bins meet at W = 1, L = 0.15 um)
Xrepp REPP REPP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
Bvtn0 VTN0S 0 V = v(REPN) - {xt}
Rtn0 VTN0S VTN0 1k
Bvtp0 VTP0S 0 V = v(REPP) + {xt}
Rtp0 VTP0S VTP0 1k
* p-well channel, its amplifier's OUT and SENSE apart
Xsn VSN B_SN VDDA 0 sw_sense_n
Xqn VSN VTN0 SMN RXAN RXBN B_QN VDDL VDDA 0 sw_square_n
Xnn VSN VTN0 SPN SMN FBP 0 RXAN RXBN sw_net_pw
Xan SPN SMN OUTP FBP B_APW REL_N VDDL VDDA 0 VNEG sw_amp_pw
Lbp OUTP FBP 1T
Cbp FBP INJ 1T
Rlp OUTP PWL 1k
Clp PWL 0 {cl}
* n-well channel likewise
Xsp VSP B_SP VDDL 0 sw_sense_p
Xqp VTP0 VSP SMP RXAP RXBP B_QP VDDL VDDA 0 sw_square_p
Xnp VSP VTP0 SPP SMP FBN VDDL RXAP RXBP sw_net_nw
Xap SPP SMP OUTN FBN B_ANW REL VDDL VDDA 0 sw_amp_nw
Lbn OUTN FBN 1T
Cbn FBN INJ 1T
Rln OUTN NWL 1k
Cln NWL 0 {cl}
* estimated wire loads, as in the channels
Cw1 VSN 0 15f
Cw2 VSP 0 15f
Cw3 SMN 0 6f
Cw4 SMP 0 6f
Cw5 FBP 0 20f
Cw6 FBN 0 20f
.ends loop_ch
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vinj INJ 0 dc 0 ac 1
Xmid VDDA VNEG VDDL INJ OUTP1 OUTN1 loop_ch xt=0.05
Xfwd VDDA VNEG VDDL INJ OUTP2 OUTN2 loop_ch xt=0.40
Xrev VDDA VNEG VDDL INJ OUTP3 OUTN3 loop_ch xt=-0.40
* the same three points into a light well: 1 kOhm then 5 pF (the project's rows pm5_*)
Xmid5 VDDA VNEG VDDL INJ OUTP4 OUTN4 loop_ch xt=0.05 cl=5p
Xfwd5 VDDA VNEG VDDL INJ OUTP5 OUTN5 loop_ch xt=0.40 cl=5p
Xrev5 VDDA VNEG VDDL INJ OUTP6 OUTN6 loop_ch xt=-0.40 cl=5p
* The measures run in .control: batch .ac with these .meas lines does not run here (ngspice
* reports an operating point that its own op finds; see doc/notes/loop-bench-batch-ac.md).
.control
ac dec 40 100 1g
meas ac gbw_pw_mid_hz when vdb(outp1)=0
meas ac gbw_nw_mid_hz when vdb(outn1)=0
meas ac ph_pw_mid find vp(outp1) when vdb(outp1)=0
meas ac ph_pw_fwd find vp(outp2) when vdb(outp2)=0
meas ac ph_pw_rev find vp(outp3) when vdb(outp3)=0
meas ac ph_nw_mid find vp(outn1) when vdb(outn1)=0
meas ac ph_nw_fwd find vp(outn2) when vdb(outn2)=0
meas ac ph_nw_rev find vp(outn3) when vdb(outn3)=0
meas ac ph_pw_mid5 find vp(outp4) when vdb(outp4)=0
meas ac ph_pw_fwd5 find vp(outp5) when vdb(outp5)=0
meas ac ph_pw_rev5 find vp(outp6) when vdb(outp6)=0
meas ac ph_nw_mid5 find vp(outn4) when vdb(outn4)=0
meas ac ph_nw_fwd5 find vp(outn5) when vdb(outn5)=0
meas ac ph_nw_rev5 find vp(outn6) when vdb(outn6)=0
meas ac dc_gain_pw_db find vdb(outp1) at=100
meas ac dc_gain_nw_db find vdb(outn1) at=100
let pm_pw_mid = ph_pw_mid*180/pi
let pm_pw_fwd = ph_pw_fwd*180/pi
let pm_pw_rev = ph_pw_rev*180/pi
let pm_nw_mid = ph_nw_mid*180/pi
let pm_nw_fwd = ph_nw_fwd*180/pi
let pm_nw_rev = ph_nw_rev*180/pi
let pwell_pm_deg = min(min(pm_pw_mid, pm_pw_fwd), pm_pw_rev)
let nwell_pm_deg = min(min(pm_nw_mid, pm_nw_fwd), pm_nw_rev)
print pm_pw_mid pm_pw_fwd pm_pw_rev pm_nw_mid pm_nw_fwd pm_nw_rev
print pwell_pm_deg nwell_pm_deg
let pwell_pm5_deg = min(min(ph_pw_mid5, ph_pw_fwd5), ph_pw_rev5)*180/pi
let nwell_pm5_deg = min(min(ph_nw_mid5, ph_nw_fwd5), ph_nw_rev5)*180/pi
print pwell_pm5_deg nwell_pm5_deg
* the datasheet's loop curves (doc/plot_loop.py): v(OUT) of the mid-range point into 50 pF,
* magnitude in dB and phase in radians, p-well then n-well; nothing above reads it
wrdata loop_ac.csv vdb(outp1) vp(outp1) vdb(outn1) vp(outn1)
.endc
.end
