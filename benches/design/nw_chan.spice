* nw_chan: the n-well channel (sensor, squarer, network and sw_amp_nw, connected as in
* cells/sw_channel_nw.spice, with its wire loads) with sw_bias, the reference VTP0 through 1 kOhm
* from node VTP0S, and the well's load: 1 kOhm of strap into 50 pF (node NWL). The amplifier's
* VDDA comes through the 0 V source Vam, so that its own current is seen apart from the channel's.
* A design fixture of benches/design/*.sp, not a block of the IP.
* IBIAS: 10 uA scaled down with VDDA below 1.5 V (a bench current from the VDDA domain: none
* while VDDA is absent), from its own copy of VDDA, so that the current of the VDDA source is the IP's.
* BEN and REL are the VDDA-level enable and release, driven by the deck through 1 kOhm.
.subckt nw_chan VDDA VDDL BENS RELS VTP0S NWL
Eab VDDAB 0 VDDA 0 1
Bib VDDAB IBIAS I = 10u*min(1, max(0, v(VDDA))/1.5)
Rbias VDDAB IBIAS 10meg
Rben BENS BEN 1k
Rrel RELS REL 1k
Xbias IBIAS BEN B_SN B_SP B_QN B_QP B_APW B_ANW VDDA 0 sw_bias
Rtp0 VTP0S VTP0 1k
Xsense VSP B_SP VDDL 0 sw_sense_p
Xsq VTP0 VSP SM RXA RXB B_QP VDDL VDDA 0 sw_square_p
Xnet VSP VTP0 SP SM VNW VDDL RXA RXB sw_net_nw
Vam VDDA VDDAM 0
Xamp SP SM VNW VNW B_ANW REL VDDL VDDAM 0 sw_amp_nw
C_wvsp VSP 0 15f
C_wvtp0 VTP0 0 20f
C_wsp SP 0 4f
C_wsm SM 0 6f
C_wrxa RXA 0 6f
C_wrxb RXB 0 6f
C_wvnw VNW 0 20f
Rnw VNW NWL 1k
Cnw NWL 0 50p
* the other bias lines (sinks) are left open: they carry nothing
.ends nw_chan
