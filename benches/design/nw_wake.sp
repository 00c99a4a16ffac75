* nw_wake: sw_amp_nw released with its real load at steady supplies (design deck)
* Four copies of the n-well channel (benches/design/nw_chan.spice) on the same steady supplies,
* BIAS_EN at 0.2 us and REL at 0.52 us (EN at 0.1 us, two synchroniser cycles, then N_BIAS = 8
* cycles of 40 ns: the sequencer's order), VTP0 through 1 kOhm:
*   o (own)     VTP0 = VDDL - vtp0abs, this corner's own shift;
*   i (inside)  VTP0 = REPP + 50 mV: y = +50 mV at every corner, the main loop's wake (L6);
*   r (reverse) VTP0 = REPP - 200 mV: released into a reverse ask (L3);
*   h (hold)    VTP0 = VDDL - vtp0abs - 0.45 V: the range bench's reverse hold, to 4.5 us.
* Figures: set_{o,i,r}_us, the last instant (from EN at 0.1 us) that the 50 pF node is more than
* 10 mV from its value at 4.5 us; min_{o,i,r}_v, the lowest VNW at either end of the 1 kOhm after
* the release (wake dip, >= VDDL - 0.4 V); max_v, the highest at any instant of any case (<= 1.6 V);
* hold_v, the hold's mean over 4.3 to 4.5 us (nwell_rbb, >= 1.55 V).
.include ../../model/fitted.spice
.include nw_chan.spice
Vdda VDDA 0 {vdd}
Vddl VDDL 0 {vddl}
Ben BEN 0 V = {vdd}*min(1, max(0, (time - 0.2u)/1n))
Brel REL 0 V = {vdd}*min(1, max(0, (time - 0.52u)/1n))
Vddlr VDDLR 0 {vddl}
Irepp REPP 0 {iup}
* the pMOS unit's W and L written out (model/fitted.json's wup = 1, lup = 0.15; tests/test_target.py holds them
* equal): at W = 1, L = 0.15 um four of the kit's bins meet, and w={wup} lands in another bin than the
* sensor's and the ring's literal w=1 (4 mV of Vt at ff, 125 C; doc/notes/spread-ring-drawn-junctions.md)
Xrepp REPP REPP VDDLR VDDLR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
Vtp_o VDDL TPO {vtp0abs}
Btp_i TPI 0 V = v(REPP) + 0.05
Btp_r TPR 0 V = v(REPP) - 0.2
Vtp_h VDDL TPH {vtp0abs + 0.45}
Xo VDDA VDDL BEN REL TPO NWL_O nw_chan
Xi VDDA VDDL BEN REL TPI NWL_I nw_chan
Xr VDDA VDDL BEN REL TPR NWL_R nw_chan
Xh VDDA VDDL BEN REL TPH NWL_H nw_chan
.control
tran 0.5n 4.5u
meas tran fo find v(nwl_o) at=4.5u
meas tran fi find v(nwl_i) at=4.5u
meas tran fr find v(nwl_r) at=4.5u
let eo = abs(v(nwl_o) - fo) gt 0.01
let ei = abs(v(nwl_i) - fi) gt 0.01
let er = abs(v(nwl_r) - fr) gt 0.01
let set_o_us = 1e6*vecmax(time*eo) - 0.1
let set_i_us = 1e6*vecmax(time*ei) - 0.1
let set_r_us = 1e6*vecmax(time*er) - 0.1
let aft = time gt 0.52e-6
let min_o_v = vecmin(v(nwl_o)*aft + 9*(1-aft))
let min_o_pin_v = vecmin(v(xo.vnw)*aft + 9*(1-aft))
let min_i_v = vecmin(v(nwl_i)*aft + 9*(1-aft))
let min_i_pin_v = vecmin(v(xi.vnw)*aft + 9*(1-aft))
let min_r_v = vecmin(v(nwl_r)*aft + 9*(1-aft))
let max_o = max(vecmax(v(nwl_o)), vecmax(v(xo.vnw)))
let max_i = max(vecmax(v(nwl_i)), vecmax(v(xi.vnw)))
let max_r = max(vecmax(v(nwl_r)), vecmax(v(xr.vnw)))
let max_h = max(vecmax(v(nwl_h)), vecmax(v(xh.vnw)))
meas tran hold_v avg v(nwl_h) from=4.3u to=4.5u
meas tran hold_a find v(nwl_h) at=3.5u
print set_o_us set_i_us set_r_us fo fi fr
print min_o_v min_o_pin_v min_i_v min_i_pin_v min_r_v
print max_o max_i max_r max_h hold_v hold_a
wrdata nw_wake.csv v(nwl_o) v(xo.vnw) v(nwl_i) v(xi.vnw) v(nwl_r) v(xr.vnw) v(nwl_h) v(xh.vnw)
.endc
.end
