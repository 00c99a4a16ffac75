* sw_channel_pw: one p-well channel of sumwell (a parent: .included by the decks, not a leaf cell).
* The leaf cells are the library of signoff/sumwell.toml; only parents are .included.
* sensor -> squarer and network -> summing amplifier -> VPW.
*   VPW = (RF/R1)*(VSN - VTN0) - RF*Isq = A1n*x - A2n*x^2, x = VSN - VTN0
* Ports: VTN0 (bench reference, on VSS), VPW (amplifier output, to the cluster's
* p-well through the bench's 1 kOhm), three 10 uA bias sinks, REL_N (VNEG..VDDA).
* C_w*: estimated wire loads of the nets that leave a block (about 0.1 fF/um of
* metal 1-2 over the routes that the floor plan gives each net, plus pin loads).
.subckt sw_channel_pw VTN0 VPW BIAS_S BIAS_Q BIAS_A REL_N VDDL VDDA VSS VNEG
Xsense VSN BIAS_S VDDA VSS sw_sense_n
Xsq VSN VTN0 SM RXA RXB BIAS_Q VDDL VDDA VSS sw_square_n
Xnet VSN VTN0 SP SM VPW VSS RXA RXB sw_net_pw
Xamp SP SM VPW VPW BIAS_A REL_N VDDL VDDA VSS VNEG sw_amp_pw
* VSN runs from the sensor array to the squarer and the network: about 150 um.
C_wvsn VSN VSS 15f
* VTN0 from its pad to the squarer and the network: about 200 um.
C_wvtn0 VTN0 VSS 20f
* summing nodes SP, SM: short (about 40 um), inside the network's floor.
C_wsp SP VSS 4f
C_wsm SM VSS 6f
* RX pins: about 60 um each between squarer and network.
C_wrxa RXA VSS 6f
C_wrxb RXB VSS 6f
* VPW from the amplifier's output stage to the pin: about 100 um of wide metal.
C_wvpw VPW VSS 20f
.ends sw_channel_pw
