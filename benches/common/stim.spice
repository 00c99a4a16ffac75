* The steady stimulus of the whole-circuit benches: the corner's supplies
* (VDDA = {vdd}, VNEG = {vneg}, VDDL = {vddl}), the references through 1 kOhm (VTN0 on
* VSS, VTP0 on VDDL: R7), RST_N released at 20 ns and EN rising at t_en, both through
* 200 Ohm with 1 ns edges. Needs .param t_en.
Vdda VDDA 0 {vdd}
Vneg VNEG 0 {vneg}
Vddl VDDL 0 {vddl}
Vtn0 VTN0S 0 {vtn0}
Rtn0 VTN0S VTN0 1k
Vtp0 VDDL VTP0S {vtp0abs}
Rtp0 VTP0S VTP0 1k
Vrst RSTS 0 PWL(0 0 20n 0 21n {vddl})
Rrst RSTS RST_N 200
Ven ENS 0 PWL(0 0 {t_en} 0 {t_en+1n} {vddl})
Ren ENS EN 200
