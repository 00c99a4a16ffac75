* nvt_iv: native nMOS candidates for the p-well clamp (design deck); each a W = 10 um unit
*   a: nfet_03v3_nvt L = 0.5; b: nfet_05v0_nvt L = 0.9; c: nfet_05v0_nvt L = 2
* Figures, each candidate: ona_ua (drain current at VGS = 0.3 V, VDS = 0.3 V, body at VSS: the clamp at
* low VDDL, VNEG absent), offa_na (released: gate at VNEG, VPW = -0.55 V as the source, body at VNEG,
* VDS = 0.55 V).
.param vlo=-0.55
Vd D 0 0.3
Vg G 0 0.3
Xa1 D G 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vdb DB 0 0.3
Xb1 DB G 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vdc DC 0 0.3
Xc1 DC G 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vvn VN 0 {vneg}
Vlo LO 0 {vlo}
Vsa SA 0 0
Xa2 SA VN LO VN sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsb SB 0 0
Xb2 SB VN LO VN sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsc SC 0 0
Xc2 SC VN LO VN sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
let ona_ua = -i(Vd)*1e6
let onb_ua = -i(Vdb)*1e6
let onc_ua = -i(Vdc)*1e6
let offa_na = -i(Vsa)*1e9
let offb_na = -i(Vsb)*1e9
let offc_na = -i(Vsc)*1e9
print ona_ua onb_ua onc_ua offa_na offb_na offc_na
.endc
.end
