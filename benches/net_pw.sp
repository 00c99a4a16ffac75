* net_pw: the p-well network alone, as drawn and extracted (signoff/sw_net_pw.toml)
* Its job is the difference gain A1 = RF/R1 of the law, on each side of the amplifier.
* Sensor side: VSN at 1 V, SP left to the divider R1 / RF to VSS: v(SP) = RF/(R1 + RF).
* Reference side: VTN0 at 1 V, OUT at VSS: v(SM) = RF/(R1 + RF) likewise.
* Figures: a1_sense, a1_ref (RF/R1 of each side), a1_err_pct (the larger distance of the two
* from the fit's A1, model/fitted.spice's a1n, in percent of it).
.include ../model/fitted.spice
Vvsn VSN 0 1
Vvtn0 VTN0 0 1
Vout OUT 0 0
Vrxb RXB 0 0
Vrxa RXA 0 0.1
Xnet VSN VTN0 SP SM OUT 0 RXA RXB sw_net_pw
.csparam cs_a1n={a1n}
.control
op
let a1_sense = v(SP)/(1 - v(SP))
let a1_ref = v(SM)/(1 - v(SM))
let e_sense = abs(a1_sense - cs_a1n)
let e_ref = abs(a1_ref - cs_a1n)
let a1_err_pct = 100*(e_sense*(e_sense ge e_ref) + e_ref*(e_ref gt e_sense))/cs_a1n
print a1_sense a1_ref a1_err_pct
.endc
.end
