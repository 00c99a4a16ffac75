* sw_vddl_ok: VDDL-good detector in the VDDA domain (a power-on reset for the release), 1.8 V devices
*
* OK (0/VDDA) is low until VDDL has stayed above about 2/3 VDDA (1.2 V at VDDA 1.8 V) for the delay below,
* and falls within a few tens of ns of VDDL falling through that level. RELQ = REL AND OK: the release
* as both amplifiers (and sw_lvl_neg for the p-well) see it, so that a VDDL outage with VDDA up clamps
* both wells and resets the release although the kit's isowell level shifter holds REL (design review V3).
*   comparator: VL = VDDL/2 against VR = VDDA/3, pfet_01v8_lvt pair (inputs near 0.6 V: headroom at
*     ss -40 C, VDDA 1.71 V), nMOS mirror load, common-source second stage: DO high while VDDL is good;
*   delay: T charged by ~0.35 uA into 1.0 pF (1.44 / 1.99 / 2.95 us from VDDL through 1.2 V to RELQ at
*     ff_hot / tt / ss_cold, design deck benches/design/vddl_ok.sp), discharged at
*     once by XND while DO is low; two inverters give OK;
*   NAND2 and inverter: RELQ.
* Bias from VDDA alone (RQ into a pMOS diode, ~2 uA): no BIAS_EN, no VDDL needed. With VDDA absent
* every node is near 0 V (OK, RELQ low), and the p-well amplifier's VDDL-side clamp holds (V2).
* Every device sees at most VDDA (1.89 V at ff_hot) across any two terminals.
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_vddl_ok VDDL REL RELQ VDDA VSS

* ---- bias: ~2 uA from VDDA ----
XMPB  PB   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ bias diode
XRQ   PB   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=400                                         $ ~400 kOhm: (VDDA - Vsg)/R ~ 2 uA
XMPT  CT   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ comparator tail ~2 uA
XMP2  DO  PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ second-stage pull-up ~2 uA
XMPC  T  PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ delay charge ~0.35 uA (W/L 1/5 of the 1/1 diode)

* ---- dividers ----
XRL1  VDDL VL   VSS sky130_fd_pr__res_high_po w=0.35 l=250                                         $ VL = VDDL/2, 2 x ~250 kOhm (2.8 uA from VDDL)
XRL2  VL   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRR1  VDDA RR1  VSS sky130_fd_pr__res_high_po w=0.35 l=250                                         $ VR = VDDA/3, 3 x ~250 kOhm (2.4 uA from VDDA)
XRR2  RR1  VR   VSS sky130_fd_pr__res_high_po w=0.35 l=250
XRR3  VR   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=250

* ---- comparator ----
XMC1  C   VL   CT   CT   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ VL side: carries less once VDDL is good
XMC2  DM   VR   CT   CT   sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ VR side, matched
XMN2  DM   DM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ mirror diode
XMN1  C   DM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ mirror output: C low once VL > VR
XMN3  DO  C   VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ second stage: DO high while C is low (VDDL good)

* ---- delay and output ----
XMIDP DON DO  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIDN DON DO  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND   T  DON VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ VDDL not good: T to VSS in ns
XCD   T  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ ~1.0 pF: ~0.35 V/us at tt
XMO1P TQ  T  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ long-ish: small crossover current while T ramps
XMO1N TQ  T  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2P OK   TQ  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2N OK   TQ  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- RELQ = REL AND OK ----
XMAP1 RGB  REL  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ NAND2
XMAP2 RGB  OK   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1 RGB  OK   NA   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ OK on top: NA stays tied to VSS through REL while OK falls (no undershoot at NA)
XMAN2 NA   REL  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAIP RELQ RGB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ inverter: drives sw_lvl_neg, sw_amp_nw and ~50 fF of wire
XMAIN RELQ RGB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* edge-rate caps: each fast node's swing couples through the next gate's overlap capacitance; ~50 fF keeps
* the overshoot beyond VDDA or VSS small, so no device sees more than about VDDA (R11)
XCTQ  TQ   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOK  OK   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRG  RGB  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRQ  RELQ VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sw_vddl_ok
