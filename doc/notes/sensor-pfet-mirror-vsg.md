# Sensor current source: long pfet_01v8 mirror with too high a Vsg

**Failure.** The first sizing of the sensor's pMOS current source (pfet_01v8 W = 2 um,
L = 4 um at 5 uA a unit) gave Vsg = 1.55 V at tt, 27 C and 1.61 V at ss, -40 C (DC
operating point of one diode-connected device). The sensor's BIAS pin would then sit at
0.1 to 0.25 V, leaving sw_bias's nMOS sink (its output pins must work down to 0.3 V) in
triode, so the sensor current, and with it VSN, would follow the corner.

**Cause.** At long L, pfet_01v8 has |Vt| near 1 V and low mobility: Vsg stays above
1.2 V at W/L below about 5 for 5 uA.

**Fix.** Units of W = 10 um, L = 2 um (W/L = 5): Vsg = 1.19 V at tt, 27 C. Measured with
sw_bias feeding both sensors (DC op): the B_SN pin sits at 0.61 V (tt, 27 C) and 0.42 V
(ss, -40 C, VDDA 1.71 V), where the sink still gives 9.92 uA. sw_bias's own pMOS leg uses
the same density (W = 20, L = 2 at 10 uA).
