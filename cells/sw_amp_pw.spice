* sw_amp_pw: p-well summing amplifier of sumwell (VDDA 1.8 V to VNEG -0.8 V, g5v0d10v5 devices)
*
* Two-stage Miller op-amp closed through the external sw_net_pw difference network
* (INP = SP, INM = SM, OUT = VPW, SENSE = the fed-back output). Output stage:
*   pull-up   VDDA -> XMLIM1..4 (current-limit mirror) -> X -> XMMAIN (driven by G2) -> OUT, plus a fixed floor XMFL1,2
*   pull-down OUT -> XMS1..12 (mirror of NDS) -> VNEG
* Window limiter inside the loop, sensing SENSE, each edge a current bound on one side of the
* output stage (series min / steered source), so the op-amp itself holds OUT at the edge:
*   forward: balanced pair XMF1/XMF2 compares SENSE with VREFF = 11/40 VDDL; its VREFF-side current,
*            mirrored x20 by XMLIM1..4, is the most the pull-up can carry. At balance that bound (100 uA)
*            plus the floor (20 uA) equals the sink (120 uA), so the loop stops rising at SENSE = VREFF.
*   reverse: pair XMR1/XMR2 compares DS = SENSE + 7/24.63 (VDDL - SENSE) with VSS, i.e. SENSE with
*            -0.556 V (the pair's own balance and the divider's current put the edge near -0.516 V,
*            independent of VNEG); its VSS-side current, mirrored x12 by XMS1..12, is the sink. The loop
*            stops falling where the sink equals the floor.
* Clamp: the native nMOS XMCN1..12 tie OUT to VSS while REL_N = VDDA and whenever VDDA is not good
* (conducting from VDDL ~0.2 V on, with VDDA and VNEG absent: V2), and XMCLB does so from the VDDA
* domain. Their gate CG is driven
* actively (XMCGP to VDDL, XMCGN to VNEG; RCG pulls it to VDDL by default) as the complement of RG,
* which is high only while REL_N = VNEG (XMREL) and VDDA is good (XMOK). VDDA good is decided by a
* comparator that runs from VDDL alone (VA = 4/7 VDDA against 26/40 VDDL: 1.59 V), so the clamp acts
* within a few tens of ns on a rising or a falling VDDA. While VDDA is not good, XMSB and XMSLD switch
* the amplifier off; while it is good the amplifier runs, clamped or not, with G2 preset (XMPRE).
* BIAS: 10 uA sink from sw_bias into the diode XMB0.
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_amp_pw INP INM OUT SENSE BIAS REL_N VDDL VDDA VSS VNEG

* ---- bias: 10 uA units ----
XMB0  BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ BIAS diode, 10 uA; L=2 for mirror matching
XMB1  NB   BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5 uA into the nMOS reference (VDDA to VNEG: 10 uA cost 13 uW more)
XMN0  NB   NB   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ nMOS reference, half a tail unit at half its current (the units' density, Vdsat ~0.1 V)
XMT1  TAIL NB   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit 1 (10 uA)
XMT2  TAIL NB   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit 2 (10 uA): 20 uA tail for slew
XMFT1 FT   NB   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ forward limiter tail unit 1 (10 uA)
XMFT2 FT   NB   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ forward limiter tail unit 2: 20 uA
XMLOF LD   BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 5 uA sourced into LD (the diode carries I(XMF2) - 5 uA): bound 20 x (I(XMF2) - 5 uA), 100 uA at balance, 300 uA fully steered (4 V/us up)
XMRT  RT   BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ reverse limiter tail, 10 uA
XMFL1 OUT  BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up floor unit 1 (10 uA): sets the reverse edge balance
XMFL2 OUT  BIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-up floor unit 2 (10 uA)

* ---- first stage: nMOS pair in deep n-well, body on the tail (no body effect, CM ~0.3 V) ----
XMI1  G2   INP  TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 180 um2 (R1 >= 150); W/L 80 for low Vgs at ss -40 C
XMI2  D2   INM  TAIL TAIL sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to XMI1
XRTP  TAIL VNEG VSS sky130_fd_pr__res_high_po w=0.35 l=1000           $ 1 MOhm: ~1 uA holds TAIL near its operating point while the bias is off, so BIAS_EN does not kick SP, SM
XML2  D2   D2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ load diode, W/L 20 at 10 uA: the driver's 0.5 uA a square, so D2 sits at G2's level (no systematic offset); 320 um2 for matching
XMCE  VNEG D2   G2   G2   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ G2 ceiling near D2 + |Vtp| (~1.25 V, tracks VDDA): driver just off, so G2 returns to its operating point in ~0.1 us after riding high; off in range (Vsg = G2 - D2 < 0.4 V)
XML1  G2   D2   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ load mirror output

* ---- second stage ----
XMMAIN OUT G2   X    VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58       $ driver, ~100 uA; wide for gm (output pole with 50 pF)
XMLD  LD   LD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ current-limit diode (forward limiter output); 480/24 = x20
XMLIM1 X   LD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ limit mirror x6
XMLIM2 X   LD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ limit mirror x6
XMLIM3 X   LD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ limit mirror x6
XMLIM4 X   LD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ limit mirror: 200 uA bound far below the edge, 100 uA at balance
XMNDS NDS  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ sink diode (reverse limiter output); L=1 keeps the NDS pole high
XMS1  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ sink units, 12 x 10 uA = 120 uA:
XMS2  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 2.4 V/us into 50 pF
XMS3  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS4  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS5  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS6  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS7  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS8  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS9  OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS10 OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS11 OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS12 OUT  NDS  VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- Miller compensation and RF pole cancellation ----
XRZ   G2   CZ   VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~1.9 kOhm nulling resistor (~1/gm of MMAIN)
XCC   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=43 l=43                     $ 3.7 pF: GBW ~7 MHz for the noise gain 6.6 (1.2 MHz loop crossover), 20 uA / 3.7 pF = 5 V/us
XCF   INM  SENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7                    $ 0.1 pF across RF: ~R1/RF x C(SM) (pair gate, partly bootstrapped): 65 deg; 0.2 pF slowed the wake to tau ~ RF x CF

* ---- forward limiter: SENSE vs VREFF = 11/40 VDDL ----
XMF1  VDDA SENSE FS1 FT sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ SENSE side, equal to XMF2: balance at SENSE = VREFF, no built-in offset that moves with T; dumped to VDDA
XMF2  LD   VREFF FS2 FT sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ reference side, feeds the limit mirror
XRFS1 FS1  FT   VSS sky130_fd_pr__res_high_po w=1 l=3                    $ ~1 kOhm (10 mV at 10 uA): the engaged gm stays near the pair's own, so a 10 % current-ratio error moves the edge only ~3 mV
XRFS2 FS2  FT   VSS sky130_fd_pr__res_high_po w=1 l=3                    $ ~1 kOhm, matched
* VREFF: 29 units from VDDL, 11 units to VSS (~9.7 kOhm each, 3.6 uA): 77 kOhm source impedance, so that
* the pairs' gate kicks at a wake die out in well under 1 us
XRA1  VDDL RA1  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA2  RA1  RA2  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA3  RA2  RA3  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA4  RA3  RA4  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA5  RA4  RA5  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA6  RA5  RA6  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA7  RA6  RA7  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA8  RA7  RA8  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA9  RA8  RA9  VSS sky130_fd_pr__res_high_po w=1 l=30
XRA10 RA9  RA10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA11 RA10 RA11 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA12 RA11 RA12 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA13 RA12 RA13 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA14 RA13 RA14 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA15 RA14 RA15 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA16 RA15 RA16 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA17 RA16 RA17 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA18 RA17 RA18 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA19 RA18 RA19 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA20 RA19 RA20 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA21 RA20 RA21 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA22 RA21 RA22 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA23 RA22 RA23 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA24 RA23 RA24 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA25 RA24 RA25 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA26 RA25 RA26 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA27 RA26 RA27 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA28 RA27 RA28 VSS sky130_fd_pr__res_high_po w=1 l=30
XRA29 RA28 VREFF VSS sky130_fd_pr__res_high_po w=1 l=30
XRB1  VREFF RB1 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB2  RB1  RB2  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB3  RB2  RB3  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB4  RB3  RB4  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB5  RB4  RB5  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB6  RB5  RB6  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB7  RB6  RB7  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB8  RB7  RB8  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB9  RB8  RB9  VSS sky130_fd_pr__res_high_po w=1 l=30
XRB10 RB9  RB10 VSS sky130_fd_pr__res_high_po w=1 l=30
XRB11 RB10 VSS  VSS sky130_fd_pr__res_high_po w=1 l=30

* ---- reverse limiter: DS (SENSE divided towards VDDL) vs VSS (pMOS pair, CM ~0 V) ----
XMR1  VNEG DS   RT RT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58  $ DS side (5x), current dumped to VNEG
XMR2  NDS  VSS  RT RT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ reference side (1x, gate at VSS), feeds the sink diode
* W ratio 5:1 at equal current density: the VSS side carries 1/6 of 10 uA at DS = 0, the sink (x12) is 20 uA = the floor.
* DS divider: 7 units SENSE-DS, 17.63 units DS-VDDL (~32 kOhm each, 2.6 uA), ratio set from the reverse
* hold (design deck pw_rev: edge -0.518 / -0.511 / -0.516 V at tt / ss_cold / ff_hot). With 97 kOhm units the
* divider's residual settled with ~2.6 us: 19 mV below the edge after release, drifting 3.3 mV/us (L2, L4).
XRD1  SENSE RD1 VSS sky130_fd_pr__res_high_po w=1 l=100
XRD2  RD1  RD2  VSS sky130_fd_pr__res_high_po w=1 l=100
XRD3  RD2  RD3  VSS sky130_fd_pr__res_high_po w=1 l=100
XRD4  RD3  RD4  VSS sky130_fd_pr__res_high_po w=1 l=100
XRD5  RD4  RD5  VSS sky130_fd_pr__res_high_po w=1 l=100
XRD6  RD5  RD6  VSS sky130_fd_pr__res_high_po w=1 l=100
XRD7  RD6  DS   VSS sky130_fd_pr__res_high_po w=1 l=100
XRE1  DS   RE1  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE2  RE1  RE2  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE3  RE2  RE3  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE4  RE3  RE4  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE5  RE4  RE5  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE6  RE5  RE6  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE7  RE6  RE7  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE8  RE7  RE8  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE9  RE8  RE9  VSS sky130_fd_pr__res_high_po w=1 l=100
XRE10 RE9  RE10 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE11 RE10 RE11 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE12 RE11 RE12 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE13 RE12 RE13 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE14 RE13 RE14 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE15 RE14 RE15 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE16 RE15 RE16 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE17 RE16 RE17 VSS sky130_fd_pr__res_high_po w=1 l=100
XRE19 RE17 VDDL VSS sky130_fd_pr__res_high_po w=1 l=63
XCDA  SENSE DS  sky130_fd_pr__cap_mim_m3_1 w=34 l=34                    $ 2.3 pF: with XCDB and the pair's gate, a compensated divider (no pole at DS)
XCDB  DS   VSS  sky130_fd_pr__cap_mim_m3_1 w=13 l=13                    $ 0.34 pF (+ ~0.4 pF of gate; the drawn cell adds ~0.2 pF of DS wiring to SENSE and ~0.08 pF to the rails): trimmed on the extraction, where 0.5 pF left the reverse wake 2.40 us at ss_cold and 0.2 pF 2.02 us at ff_hot (doc/notes/amp-pw-layout-sense-coupling.md); what is left settles with (R7 || R17.6) x ~3 pF ~ 0.5 us

* ---- VDDA-good detector: VDDL domain, own bias, no MOhm node in the decision ----
* VA = 4/7 VDDA against VB = 26/40 VDDL (tap RA14 of the VREFF divider): good above 1.59 V at VDDL 1.4,
* 0.12 V under VDDA at ss_cold. The pair and its loads run from VDDL (up first), so the answer does not
* wait on VDDA or sw_bias: VDDA absent gives VA = 0 and NG = VDDL at once.
XRV1  VDDA RV1  VSS sky130_fd_pr__res_high_po w=1 l=150             $ VA divider, 7 units of ~48.5 kOhm (340 kOhm, 5 uA):
XRV2  RV1  RV2  VSS sky130_fd_pr__res_high_po w=1 l=150             $ VA node ~83 kOhm, a few ns with the pair's gate
XRV3  RV2  VA   VSS sky130_fd_pr__res_high_po w=1 l=150
XRV4  VA   RV4  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV5  RV4  RV5  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV6  RV5  RV6  VSS sky130_fd_pr__res_high_po w=1 l=150
XRV7  RV6  VSS  VSS sky130_fd_pr__res_high_po w=1 l=150
XRQ   VDDL NQ   VSS sky130_fd_pr__res_high_po w=0.35 l=400          $ ~400 kOhm: detector reference ~2 uA from VDDL alone
XMQ   NQ   NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ reference diode
XMQT  DT   NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ pair tail ~6 uA: DO moves ~0.5 V in ~10 ns once decided
XMQS  OKR  NQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ second stage sink ~2 uA
XMD1  DO   VA   DT  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ VDDA side; small gate (34 fF) keeps VA fast
XMD2  DG   RA14 DT  VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ VDDL side, matched (offset ~3 mV: ~6 mV of VDDA)
XMDL2 DG   DG   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load diode; lvt: Vsg 0.72 V at ss -40 C out of VDDL 1.4 (pfet_01v8 needs 1.17 V)
XMDL1 DO   DG   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror: DO high while VDDA is not good
XMD3  OKR  DO   VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage: OKR rail to rail, high while VDDA is good
XMNGP NG   OKR  VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ NG = not OKR, 0..VDDL
XMNGN NG   OKR  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- clamp and power-down ----
* RG (VNEG..VDDA) is high only while REL_N = VNEG and NG = 0; it is pulled to VNEG actively by NG or by
* REL_N, and by RR otherwise. CG = not RG, driven actively between VDDL (clamp on) and VNEG (released).
XMREL RG   REL_N OKS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release asked (REL_N = VNEG) ...
XMOK  OKS  NG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ... and VDDA good (NG = 0); off with NG = VDDL (Vsg <= 0.2 V below 1.6 V)
XMRGN RG   NG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ VDDA not good: RG to VNEG in ns; W/L 0.1: < 1 uA against the release path at Vgs 0.8 V
XMRGR RG   REL_N VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ REL_N = VDDA: RG to VNEG
XRR   RG   VNEG VSS sky130_fd_pr__res_high_po w=0.35 l=1000             $ 1 MOhm: RG at VNEG (clamped) by default
XMCGP CG   RG   VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clamp gate to VDDL: ~0.1 pF in a few ns
XMCGN CG   RG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp gate to VNEG: released
XRCG  VDDL CG   VSS sky130_fd_pr__res_high_po w=0.35 l=200              $ 200 kOhm: clamp on by default (11 uA while released)
XCCG  VDDL CG   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                    $ 1 pF against ~0.25 pF of native gates: CG follows a rising VDDL at once (V2)
* native clamp (V2): with VDDA and VNEG absent, VDDL rising from 0 in 0.3 us pulls the p-well up through
* the 35 pF to the n-well (~160 uA); no enhancement device has gate drive below VDDL ~0.6 V, a native
* conducts from Vgs = 0 (20 uA a unit at Vgs 0.3 V, ss -40 C). Body at VNEG: the native sits in its own
* pocket of the deep n-well (no p-well implant), so that VPW = -0.55 V forward-biases no junction;
* released (gate and body at VNEG, source VPW >= -0.55 V) it leaks <= 2.4 nA a unit at ff_hot.
XMCN1 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN2 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN3 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN4 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN5 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN6 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN7 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN8 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN9 OUT  CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN10 OUT CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN11 OUT CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN12 OUT CG   VSS  VNEG sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* AG (VNEG..VDDA) is high while VDDA is good (NG = 0), whatever REL_N: the amplifier stays biased and
* running while clamped, its pull-up already at its bound and its tail at its operating point, so that
* at release only the clamps let go and the output moves at once, up or down (L7).
XMAG  AG   NG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VDDA good: AG to VDDA (off with NG = VDDL: Vsg <= 0.2 V below 1.6 V)
XMAGN AG   NG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ VDDA not good: AG to VNEG
XRAG  AG   VNEG VSS sky130_fd_pr__res_high_po w=0.35 l=1000             $ 1 MOhm: AG at VNEG (amplifier off) by default
XMSB  BIAS AG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VDDA not good: bias lines off
XMSLD LD   AG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ VDDA not good: limit mirror off (pull-up off)
* second clamp, gate CGA in the VDDA domain: holds OUT while VDDL is absent and VDDA is up (V3), where
* CG (driven from VDDL) cannot; with VDDA absent CGA stays near 0 V and the natives alone hold (V2).
XMCAP CGA  RG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamped (RG low): CGA to VDDA
XMCAN CGA  RG   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ released (RG high): CGA to VNEG
XMPRE G2   RG   D2   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clamped (RG low): G2 tied to D2, so the first stage's whole 20 uA tail flows into the two load diodes (W/L 20 each, 0.5 uA a square as in the driver at its 100 uA): G2 preset to the driver's balance at every corner (L7)
XMPRN G2   CGA  D2   D2   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nMOS half of the G2-D2 switch (CGA = VDDA while clamped), body on D2 in its own p-well: at ss -40 C the pMOS alone (body at VDDA, Vsb ~1.1 V) did not conduct and G2 sat 0.34 V above its balance
XMCLB OUT  CGA  VSS  VNEG sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ clamp B, ~0.15 kOhm at Vgs 1.8 V

.ends sw_amp_pw
