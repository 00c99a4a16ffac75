* The common fixture of the whole-circuit benches: sumwell with its bias current and
* clock, the wells' load (1 kOhm to 50 pF), the ring on the wells and the sensor-unit
* replicas for the equation. The supplies, references, RST_N and EN come from
* common/stim.spice or from the bench itself (range). Needs .param t_ring (ring enabled
* from t_ring on).
* the ring's own logic supply, equal to VDDL at every instant (also while VDDL ramps), so
* that its current is not counted as the IP's power
Eddr VDDR 0 VDDL 0 1
* bias: 10 uA from the bench, 10 MOhm beside it
Ibias VDDA IBIAS 10u
Rbias VDDA IBIAS 10meg
* CLK 25 MHz through 200 Ohm with 1 ns edges
Vclk CLKS 0 PULSE(0 {vddl} 5n 1n 1n 19n 40n)
Rclk CLKS CLK 200
Xdut VDDA 0 VNEG VDDL CLK RST_N EN READY IBIAS VTN0 VTP0 VPW VNW sumwell
* READY drives a processor's input: one hd inverter
Xrdy READY 0 0 VDDL VDDL READYB sky130_fd_sc_hd__inv_1
* the wells: 1 kOhm of well and strap resistance into 50 pF of well capacitance each; with
* .param c_pwnw (default 0) that much of it lies between the wells (in a deep-n-well cluster
* most of the p-well's capacitance is to the n-well: design review V2), the rest to VSS
.param c_pwnw=0
Rpw VPW PWL 1k
Cpw PWL 0 {50p - c_pwnw}
Rnw VNW NWL 1k
Cnw NWL 0 {50p - c_pwnw}
Cpn PWL NWL {c_pwnw}
* the ring on the wells, enabled for its last stretch
Vren RENS 0 PWL(0 0 {t_ring} 0 {t_ring+1n} {vddl})
Rren RENS REN 200
Xring REN RING VDDR 0 PWL NWL ring15
* the equation's own Vt shift at this corner: one sensor unit at the unit current
* (model/fit.py's constant-current definition), beside the IP, not part of it
* replicas on their own supplies (same potentials), so that their current is not the IP's
Vddar VDDAR 0 {vdd}
Vddlr VDDLR 0 {vddl}
Irepn VDDAR REPN {iun}
Xrepn REPN REPN 0 0 sky130_fd_pr__nfet_01v8 w={wun} l={lun} ad={wun*0.29} as={wun*0.29} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
Irepp REPP 0 {iup}
* W and L written out, as in benches/common/channels.spice (the kit's bins meet at W = 1, L = 0.15 um)
Xrepp REPP REPP VDDLR VDDLR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad={wup*0.29} as={wup*0.29} pd={2*(wup+0.29)} ps={2*(wup+0.29)}
