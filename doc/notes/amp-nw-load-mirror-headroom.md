# n-well amplifier: load mirror too narrow for pfet_01v8's threshold

**Failure.** First DC run of sw_amp_nw (scratch deck nw/dc_nw_tt.sp, tt, 27 C): VNW stuck
at 1.580 V (the reverse edge) for every reference; the first-stage diode node D2 sat at
0.22 V, on the tail.

**Cause.** Load mirror pfet_01v8 W = 8, L = 8 (W/L 1): pfet_01v8 at long L has |Vt| near
1 V, so 10 uA needs more than 1.6 V of Vsg; the diode could not carry the pair's current
and the first stage saturated. The fold diode of the forward limiter (W/L 5) had the same
problem at ss, -40 C (its node would fall below the pair's source).

**Fix.** Load mirror W = 32, L = 8 (W/L 4), fold diode and mirror W = 40, L = 2 (W/L 20).
The transfer then follows the equation (5.7 mV systematic error at y = 0, tt, 27 C).
