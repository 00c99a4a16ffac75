* sw_amp_nw: n-well summing amplifier of sumwell (VDDA 1.8 V to VSS, 1.8 V devices)
*
* Two-stage Miller op-amp closed through the external sw_net_nw network (INP = SP ~1.0 V, INM = SM,
* OUT = VNW 1.0..1.55 V, SENSE = the fed-back output). Output stage:
*   pull-down OUT -> XMMAIN (driven by G2) -> Y -> XMLIM1..4 (current-limit mirror) -> VSS, plus a fixed floor XMFL1,2
*   pull-up   VDDA -> XMS1..12 (mirror of NDS) -> OUT, wide at low current density (headroom 0.16 V at ss)
* Window limiter inside the loop, sensing SENSE, each edge a current bound on one side of the stage:
*   forward (low edge, VREFF = 29/40 VDDL): pair XMF1/XMF2; its SENSE-side current, mirrored by XMPF2 into LD
*            and x24 by XMLIM1..4, is the most the pull-down can carry; the loop stops falling where that plus
*            the floor equals the pull-up.
*   reverse (high edge, VREFR = (VDDL + VDDA)/2): SENSE and VREFR shifted down by matched followers
*            XMFS/XMFR into pair XMR1/XMR2; its VREFR-side current, mirrored x12 by XMS1..12, is the pull-up;
*            the loop stops rising where the pull-up equals the floor.
* Devices whose drain is on VNW (XMS1..12, XMNDS, XMCL) sit in the n-well NWX = max(VDDA, VDDL) (XMWA/XMWB).
* Clamp: XMCL ties OUT to VDDL while REL = 0 and whenever VDDA is absent: its gate CGN is pulled to VSS
* by RCG and pulled up only by XMCGU while VDDA is up and REL = 1. While clamped XMSB and XMSG2 switch the
* amplifier off; without VDDA, XMNP ties the pull-up gate to NWX so no current flows from VNW into VDDA.
* BIAS: 10 uA sink from sw_bias into the diode XMB0.
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_amp_nw INP INM OUT SENSE BIAS REL VDDL VDDA VSS

* ---- bias: 10 uA units ----
XMB0   BIAS BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ BIAS diode, 10 uA; L=2 for matching
XMB1   NB BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 10 uA into the nMOS reference
XMN0   NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ nMOS reference unit, W/L 10
XMT1   TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ tail unit 1 (10 uA)
XMT2   TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ tail unit 2 (10 uA): 20 uA tail for slew
XMFT   FT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ forward limiter tail, 10 uA
XMRT   RT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ reverse limiter tail, 10 uA
XMFL1  OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-down floor unit 1 (10 uA): sets the reverse edge balance
XMFL2  OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pull-down floor unit 2 (10 uA)

* ---- first stage: nMOS pair (CM ~1.0 V), long pMOS load mirror ----
XMI1   G2 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 150 um2 (R1); L=2 for gain, W/L 37 for low Vgs at ss -40 C
XMI2   D2 INM TAIL VSS sky130_fd_pr__nfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ matched to XMI1
XML2   D2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ load diode, L=8 long mirror; W/L 4: Vsg ~1.4 V at ss -40 C
XML1   G2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ load mirror output

* ---- second stage ----
XMMAIN OUT G2 Y VSS sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ driver, ~100 uA; L=2 for second-stage gain, wide for gm (output pole with 50 pF)
XMLD   LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ current-limit diode (forward limiter output)
XMLIM1 Y LD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ limit mirror x6
XMLIM2 Y LD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ limit mirror x6
XMLIM3 Y LD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ limit mirror x6
XMLIM4 Y LD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ limit mirror x6: 240 uA bound, 2x the pull-up
XMNDS  NDS NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ pull-up diode (reverse limiter output), in NWX
XMS1   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ pull-up units, 12 x 10 uA = 120 uA, W/L 40: Vdsat ~0.1 V
XMS2   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS3   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS4   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS5   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS6   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS7   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS8   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS9   OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS10  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS11  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS12  OUT NDS VDDA NWX sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- Miller compensation and RF pole cancellation ----
XRZ    G2   CZ   VSS sky130_fd_pr__res_high_po w=1 l=14                   $ ~5 kOhm nulling resistor
XCC    CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=59 l=59                     $ 7.0 pF: GBW ~5 MHz, 20 uA / 7 pF = 2.9 V/us
XCF    INM  SENSE sky130_fd_pr__cap_mim_m3_1 w=12 l=12                    $ 0.29 pF across RF: cancels the SM node pole

* ---- forward limiter: SENSE vs VREFF = 29/40 VDDL ----
XMF1   PF SENSE FS1 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ SENSE side: feeds the limit mirror
XMF2   VDDA VREFF FS2 VSS sky130_fd_pr__nfet_01v8 w=82 l=2 ad=23.78 as=23.78 pd=164.58 ps=164.58   $ reference side (4.1x, set by the DC bench: balance at the engage point), dumped to VDDA
XRFS1  FS1  FT   VSS sky130_fd_pr__res_high_po w=1 l=48                   $ 16 kOhm degeneration: engaged loop gm ~0.5 mS
XRFS2  FS2  FT   VSS sky130_fd_pr__res_high_po w=1 l=48                   $ 16 kOhm, matched
XMPF   PF PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ fold diode, W/L 20: PF stays above the pair's source at ss
XMPF2  LD PF VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ fold mirror into LD
* VREFF: 11 units from VDDL, 29 units to VSS (~48.5 kOhm each, 0.7 uA)
XRA1   VDDL RA1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA2   RA1 RA2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA3   RA2 RA3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA4   RA3 RA4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA5   RA4 RA5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA6   RA5 RA6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA7   RA6 RA7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA8   RA7 RA8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA9   RA8 RA9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA10  RA9 RA10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRA11  RA10 VREFF VSS sky130_fd_pr__res_high_po w=1 l=150
XRB1   VREFF RB1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB2   RB1 RB2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB3   RB2 RB3 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB4   RB3 RB4 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB5   RB4 RB5 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB6   RB5 RB6 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB7   RB6 RB7 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB8   RB7 RB8 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB9   RB8 RB9 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB10  RB9 RB10 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB11  RB10 RB11 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB12  RB11 RB12 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB13  RB12 RB13 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB14  RB13 RB14 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB15  RB14 RB15 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB16  RB15 RB16 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB17  RB16 RB17 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB18  RB17 RB18 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB19  RB18 RB19 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB20  RB19 RB20 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB21  RB20 RB21 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB22  RB21 RB22 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB23  RB22 RB23 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB24  RB23 RB24 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB25  RB24 RB25 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB26  RB25 RB26 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB27  RB26 RB27 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB28  RB27 RB28 VSS sky130_fd_pr__res_high_po w=1 l=150
XRB29  RB28 VSS VSS sky130_fd_pr__res_high_po w=1 l=150

* ---- reverse limiter: SENSE vs VREFR, both shifted down one Vgs (CM ~1.0 V) ----
XMFS   VDDA SENSE SD VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ follower of SENSE
XMFR   VDDA VREFR RD VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ matched follower of VREFR
XMFSB  SD NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ follower bias 2.5 uA (quarter unit)
XMFRB  RD NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ follower bias 2.5 uA
XMR1   VDDA SD RT VSS sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58   $ SENSE side (5x), dumped to VDDA
XMR2   NDS RD RT VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ reference side (1x): at SENSE = VREFR it carries 1/6, the pull-up equals the floor
XRC1   VDDA VREFR VSS sky130_fd_pr__res_high_po w=1 l=1000                $ VREFR midway VDDA..VDDL (~320 kOhm each)
XRC2   VREFR VDDL VSS sky130_fd_pr__res_high_po w=1 l=1000

* ---- n-well at max(VDDA, VDDL) ----
XMWA   NWX VDDL VDDA NWX sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NWX = VDDA while VDDA > VDDL
XMWB   NWX VDDA VDDL NWX sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NWX = VDDL while VDDA is absent

* ---- clamp and power-down ----
XMIRP  RELB REL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ REL inverter
XMIRN  RELB REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCGU  CGN RELB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ releases the clamp gate (VDDA up and REL = 1)
XRCG   CGN  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=1000             $ 1 MOhm: clamp on by default (1.8 uA while released)
XMCL   OUT CGN VDDL NWX sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   $ clamp to VDDL, ~0.2 kOhm at Vsg 1.4 V
XMSB   BIAS REL VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: bias lines off
XMSG2  G2 RELB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ clamped: driver off
XMNP   NDS VDDA NWX NWX sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ VDDA absent: pull-up gate to NWX, no path VNW -> VDDA

.ends sw_amp_nw
