* sw_channel_nw: the n-well channel of sumwell (a parent: .included by the decks, not a leaf cell).
* The leaf cells are the library of signoff/sumwell.toml; only parents are .included.
* sensor -> squarer and network -> summing amplifier -> VNW.
*   VNW = VDDL - (RF/R1)*(VTP0 - VSP) + RF*Isq = VDDL - (A1p*y - A2p*y^2), y = VTP0 - VSP
* Ports: VTP0 (bench reference, on VDDL: R7), VNW (amplifier output, to the cluster's
* n-well through the bench's 1 kOhm), the bias lines (BIAS_S a 10 uA source, the
* others 10 uA sinks), REL (VDDA level). Sensor source, network return and the
* VTP0 reference share the one VDDL node (R7).
* C_w*: estimated wire loads of the nets that leave a block (as in sw_channel_pw).
.subckt sw_channel_nw VTP0 VNW BIAS_S BIAS_Q BIAS_A REL VDDL VDDA VSS
Xsense VSP BIAS_S VDDL VSS sw_sense_p
Xsq VTP0 VSP SM RXA RXB BIAS_Q VDDL VDDA VSS sw_square_p
Xnet VSP VTP0 SP SM VNW VDDL RXA RXB sw_net_nw
Xamp SP SM VNW VNW BIAS_A REL VDDL VDDA VSS sw_amp_nw
C_wvsp VSP VSS 15f
C_wvtp0 VTP0 VSS 20f
C_wsp SP VSS 4f
C_wsm SM VSS 6f
C_wrxa RXA VSS 6f
C_wrxb RXB VSS 6f
C_wvnw VNW VSS 20f
.ends sw_channel_nw
