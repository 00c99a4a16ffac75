# n-well amplifier: a path from NWX into a dead VDDA, and drivers lifted by VDDL's ramp

**Failure.** Design deck `signoff sim benches/design/amp_nw.toml nw_ramp --corner tt`, case a
(VDDL 0 to 1.4 V in 0.3 us, VDDA absent): 11.4 uA flowed into the dead VDDA in DC (operating
point at VDDA = 0, VDDL = 1.4 V), 56 uA during the ramp; during the ramp the main, forward and
reverse drivers carried 190, 190 and 146 uA against the clamp (gates G2A, G2B, G2C at 0.74 to
0.78 V), and NWX lagged VDDL by 0.44 V at VDDL = 0.93 V.

**Cause.** XMPUO tied the pull-up gate NDS to VDDA while clamped; with VDDA absent XMNP ties NDS
to NWX, so the two made a path NWX -> NDS -> VDDA. The Miller capacitors couple the output's
ramp (4.7 V/us) into the drivers' gates, which nothing holds while VDDA is absent (PDH comes
from VDDA) or while the bias is off (the presets tie them to NB and VFR, diodes with no current).
The start-up pair was W/L 4/0.5 pfet_01v8, on only above ~0.8 V of difference.

**Fix.** XMPUO from NWX (gate OKR, off once VDDA is good); HOLD = NOR(CGN, BON), supplied from
NWX, holds G2A, G2B and G2C at VSS while clamped with the bias off (BON senses XMB0's current);
start-up pair W/L 20/0.35 pfet_01v8_lvt. Same deck: the amplifier's own current into the dead
VDDA 0.36 nA at most (idead_amp_a_ua); the whole channel's 31 uA is displacement current of the
other blocks (squarer and network) while VDDL ramps, 0 in DC.

**Status.** In cells/sw_amp_nw.spice.
