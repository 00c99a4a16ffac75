* The common fixture of the DC benches: the corner's supplies, the references, an
* enabled_pair (common/pair.spice: sw_bias, sw_lvl_neg and both channels enabled, no
* sequencer in DC, the references through 1 kOhm),
* VTN0 shifted up by the voltage of node DVN (x down by it) and VTP0 up by that of DVP
* (y up by it), the wells' load and the ring, and the sensor-unit replicas for the equation.
* Needs .param t_ring (the ring runs from then on; DC benches give a time never reached).
* VDDA = {vdd}, VNEG = {vneg}, VDDL = {vddl}: the corner's supplies.
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vtn0 VTN0M 0 {vtn0}
Edn VTN0S VTN0M DVN 0 1
Vtp0 VDDL VTP0M {vtp0abs}
Edp VTP0S VTP0M DVP 0 1
.include pair.spice
Xpair VTN0S VTP0S PWL NWL VDDA VNEG VDDL enabled_pair
* the ring on the wells: stopped in DC; running from t_ring in a transient (spread)
Vren RENS 0 PWL(0 0 {t_ring} 0 {t_ring+1n} {vddl})
Rren RENS REN 200
Xring REN RING VDDL 0 PWL NWL ring15
Irepn VDDA REPN {iun}
Xrepn REPN REPN 0 0 sky130_fd_pr__nfet_01v8 w={wun} l={lun} ad={wun*0.29} as={wun*0.29} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
Irepp REPP 0 {iup}
* the pMOS unit's W and L written out (model/fitted.json's wup = 1, lup = 0.15; tests/test_target.py holds them
* equal): at W = 1, L = 0.15 um four of the kit's bins meet, and w={wup} lands in another bin than the
* sensor's and the ring's literal w=1 (4 mV of Vt at ff, 125 C; doc/notes/spread-ring-drawn-junctions.md)
Xrepp REPP REPP VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
