* ring_wells: the slow die's ring alone (benches/ring.spice, its kit cells as drawn) with its wells
* held by bench sources: `signoff sim benches/design/spread.toml ring_wells --corner ss_cold
* --at temp=125` (ss transistors at the spread row's 125 C; the ring runs from its own 1.4 V).
* Each ring has its own pair of wells:
*   ring A: where sumwell put the slow die's wells with the W = 4 um pMOS sensor (the spread bench
*           at tt's supplies, 125 C, before the P1 sensor): VPW 0.177 V, VNW 1.087 V
*   ring B: the same p-well, the n-well at its forward edge (29/40 VDDL = 1.015 V)
*   ring C: VPW 0.25 V with ring A's n-well (the p-well's share, for comparison)
* Prints ring_a_mhz, ring_b_mhz, ring_c_mhz.
.include ../ring.spice
.param vpw_a=0.17697
.param vnw_a=1.0874
Vddr VDDR 0 1.4
Vren RENS 0 PWL(0 0 2n 0 3n 1.4)
Rren RENS REN 200
Vpwa PWA 0 {vpw_a}
Vnwa NWA 0 {vnw_a}
Vnwb NWB 0 1.015
Vpwc PWC 0 0.25
XringA REN RA VDDR 0 PWA NWA ring15
XringB REN RB VDDR 0 PWA NWB ring15
XringC REN RC VDDR 0 PWC NWA ring15
.tran 5p 40n 0 5p
.meas tran a_t1 when v(RA)=0.7 rise=2 from=4n
.meas tran a_t2 when v(RA)=0.7 rise=6 from=4n
.meas tran ring_a_mhz param='4/(a_t2-a_t1)/1e6'
.meas tran b_t1 when v(RB)=0.7 rise=2 from=4n
.meas tran b_t2 when v(RB)=0.7 rise=6 from=4n
.meas tran ring_b_mhz param='4/(b_t2-b_t1)/1e6'
.meas tran c_t1 when v(RC)=0.7 rise=2 from=4n
.meas tran c_t2 when v(RC)=0.7 rise=6 from=4n
.meas tran ring_c_mhz param='4/(c_t2-c_t1)/1e6'
.end
