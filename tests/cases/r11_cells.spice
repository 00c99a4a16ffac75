* Cells for tests/test_r11.py: a top cell with a leaf of 1.8 V and other devices, a nested
* parent, and a cell that the walk leaves out.
.subckt leaf A B VDD VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15        $ 1.8 V
XP1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35    $ 1.8 V, lvt
XH1 VSS A VSS VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15  ; 1.8 V, hvt
XG1 A B VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XV1 A B VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
XR1 A MID VSS sky130_fd_pr__res_high_po w=0.35 l=10
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
.subckt mid IN OUT VDD VSS
X1 IN OUT VDD VSS leaf
X2 OUT IN
+ VDD VSS leaf
C1 OUT VSS 1f
.ends mid
.subckt seq CLK Q VDD VSS
XN1 Q CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends seq
.subckt top IN OUT VDD VSS
Xm IN OUT VDD VSS mid
Xs IN OUT VDD VSS seq
.ends top
