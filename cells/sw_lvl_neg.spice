* sw_lvl_neg: VDDA-domain logic (0/VDDA) into VNEG..VDDA, g5v0d10v5 (every leg spans VDDA..VNEG)
* OUT follows IN, OUTB is its complement. Cross-coupled nMOS latch to VNEG set by pMOS from VDDA:
* no static current but leakage. With VDDA absent no node can rise above ~0 V, so OUT, OUTB <= 0 V;
* the p-well clamp does not depend on them then (sw_amp_pw releases its clamp only while VDDA is up).
* Junction areas: ad = as = 0.29*w, pd = ps = 2*(w + 0.29), single finger.

.subckt sw_lvl_neg IN OUT OUTB VDDA VSS VNEG
XMI0P INB  IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input inverter, VDDA/VSS
XMI0N INB  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1  N1   INB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sets N1 high when IN = 1 (Vsg 1.8 V)
XMP2  N2   IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sets N2 high when IN = 0
XMN1  N1   N2   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ latch, long L: the pMOS (Vsg 1.8) overpowers it (Vgs 2.6)
XMN2  N2   N1   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P OUTB N1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ output buffers VDDA..VNEG
XMB1N OUTB N1   VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2P OUT  OUTB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2N OUT  OUTB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sw_lvl_neg
