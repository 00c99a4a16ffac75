# p-well clamp: no conduction at low VDDL with VDDA and VNEG absent (V2)

**Failure.** Design deck `benches/design/pw_v2.sp` (`signoff sim benches/design/amp_pw.toml pw_v2
--corner C`): VDDA = VNEG = 0, VDDL 0 -> 1.4 V in 0.3 us, 35 pF of the well's 50 pF to a node that
follows VDDL (the n-well held at VDDL by its own clamp), 15 pF to VSS, behind 1 kOhm. Highest VPW
(either end of the 1 kOhm), with the bench reference at vtn0 in the first two tries:

| try | tt | ss_cold | ff_hot |
|---|---|---|---|
| g5v0 clamp W/L 50/0.5, gate CG on 1 MOhm to VDDL | 0.959 V | 1.080 V | - |
| + 8 native units (nfet_05v0_nvt 10/0.9), CG on 200 kOhm | 0.235 V | 0.519 V | - |
| 12 native units, CG on 200 kOhm and 1 pF to VDDL, g5v0 clamp removed; reference as in range (vtn0 - 0.35 V) | 0.179 V | 0.292 V | 0.179 V |

**Cause.** Without a clamp the well rises to 0.7 x VDDL and passes 0.4 V at VDDL = 0.57 V, below the
threshold of every enhancement device (g5v0 nMOS about 0.7 V, more at -40 C); the 1 MOhm pull-up
against the clamp's gate also left CG 0.2 to 0.3 V behind the ramp. The ramp's current (35 pF x
4.7 V/us, about 160 uA) drops 0.16 V in the 1 kOhm by itself, so the pin must stay near 0.2 V.

**Fix.** Twelve nfet_05v0_nvt units (W/L 10/0.9) from OUT to VSS, gate CG: about 20 uA a unit at
Vgs = Vds = 0.3 V at ss -40 C (design deck `benches/design/nvt_iv.sp`). CG is bootstrapped to VDDL by
1 pF (about 4 x the natives' gates) and held there by 200 kOhm; released it is pulled to VNEG by XMCGN
(11 uA from VDDL). The natives' body is VNEG: nvt_iv shows why. With the body at VSS, an
nfet_03v3_nvt unit (10/0.5) at VPW = -0.55 V carries 11 uA at tt and 47 uA at ff_hot (drain
junction forward-biased against the substrate, plus channel leakage with the gate at VNEG); an
nfet_05v0_nvt unit (10/0.9) with its body at VNEG leaks 0.016 nA (tt) to 2.4 nA (ff_hot).

**Open.** A body at VNEG means the natives sit in their own pocket of the deep n-well without the
p-well implant; whether the kit's rules allow a native device inside deep n-well was not checked
(no layout yet).
