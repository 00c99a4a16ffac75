* ring15: the specification's load, a ring of 15 inverting sky130_fd_sc_hd stages
* (inverters, NAND for its enable, NOR) with transmission gates between some of them.
* Its p-well (VNB) is PW and its n-well (VPB) is NW, both driven by sumwell; it runs
* from the 1.4 V logic supply VDDL. EN = 1 runs it; OUT is a buffered tap.
* The cells are the kit's own layouts of inv_1, nand2_1 and nor2_1 as Magic extracts them
* (build/ring/kit_cells_drawn.spice, make ring-cells: flow/ring_cells.py): their drawn ad, as,
* pd and ps, so that the drains' junctions load the wells as on silicon, and the cells' own
* wiring capacitance. The kit's plain netlists carry neither (issue of the spread row:
* doc/notes/spread-ring-drawn-junctions.md).
* Transmission gates: the cells' own sizes (nfet_01v8 0.65/0.15, pfet_01v8_hvt 1.0/0.15),
* always on, bodies on the cluster's wells; junction areas ad = as = w*0.29 um.
.include ../build/ring/kit_cells_drawn.spice
.subckt ring15 EN OUT VDDL VSS PW NW
X1  EN  s15 VSS PW NW VDDL s1  sky130_fd_sc_hd__nand2_1_drawn
X2  s1  VSS PW NW VDDL s2  sky130_fd_sc_hd__inv_1_drawn
X3  s2  VSS VSS PW NW VDDL s3  sky130_fd_sc_hd__nor2_1_drawn
X4  s3  VSS PW NW VDDL s4  sky130_fd_sc_hd__inv_1_drawn
Xtn1 s4 VDDL t4 PW sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xtp1 s4 VSS  t4 NW sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5  t4  VSS PW NW VDDL s5  sky130_fd_sc_hd__inv_1_drawn
X6  s5  VDDL VSS PW NW VDDL s6  sky130_fd_sc_hd__nand2_1_drawn
X7  s6  VSS PW NW VDDL s7  sky130_fd_sc_hd__inv_1_drawn
Xtn2 s7 VDDL t7 PW sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xtp2 s7 VSS  t7 NW sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8  t7  VSS PW NW VDDL s8  sky130_fd_sc_hd__inv_1_drawn
X9  s8  VSS VSS PW NW VDDL s9  sky130_fd_sc_hd__nor2_1_drawn
X10 s9  VSS PW NW VDDL s10 sky130_fd_sc_hd__inv_1_drawn
X11 s10 VSS PW NW VDDL s11 sky130_fd_sc_hd__inv_1_drawn
Xtn3 s11 VDDL t11 PW sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xtp3 s11 VSS  t11 NW sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X12 t11 VDDL VSS PW NW VDDL s12 sky130_fd_sc_hd__nand2_1_drawn
X13 s12 VSS PW NW VDDL s13 sky130_fd_sc_hd__inv_1_drawn
X14 s13 VSS VSS PW NW VDDL s14 sky130_fd_sc_hd__nor2_1_drawn
X15 s14 VSS PW NW VDDL s15 sky130_fd_sc_hd__inv_1_drawn
* the tap: one more inverter, the load that a counter's first stage would be
Xtap s15 VSS PW NW VDDL OUT sky130_fd_sc_hd__inv_1_drawn
* wire loads: about 20 um of metal 1 between neighbouring cells, about 2 fF a node
C1 s1 VSS 2f
C2 s2 VSS 2f
C3 s3 VSS 2f
C4 s4 VSS 2f
C5 s5 VSS 2f
C6 s6 VSS 2f
C7 s7 VSS 2f
C8 s8 VSS 2f
C9 s9 VSS 2f
C10 s10 VSS 2f
C11 s11 VSS 2f
C12 s12 VSS 2f
C13 s13 VSS 2f
C14 s14 VSS 2f
C15 s15 VSS 2f
Ct4 t4 VSS 2f
Ct7 t7 VSS 2f
Ct11 t11 VSS 2f
.ends ring15
