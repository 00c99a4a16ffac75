# p-well amplifier: reverse hold below the edge and drifting (L2, L4)

**Failure.** Design deck `benches/design/pw_rev.sp` (the p-well channel alone released at 0.52 us into
a reference 0.45 V beyond the reverse edge, held to 5.02 us; `signoff sim benches/design/amp_pw.toml
pw_rev --corner tt`), with the divider of 97 kOhm units (3.9 pF and 1.0 pF): lowest VPW -0.534 V,
settled -0.523 V still drifting 3.3 mV over the last 1 us, while the steady twin sat at -0.515 V.
The whole-circuit range at tt with that divider (`signoff sim signoff/sumwell.toml range --corner tt`,
build/range_tt1): pwell_low_v -0.559 V, pw_drift_mv 4.67.

**Cause.** The divider's residual error (its capacitor ratio against a bias-dependent gate) settles
with (R_top || R_bottom) x (C_A + C_B + C_gate), about 0.49 MOhm x 5.3 pF = 2.6 us: after release DS
lags SENSE, the loop overshoots the edge by ~20 mV and creeps back over microseconds.

**Tries.** 9.7 kOhm units (7.8 uA through the divider): no undershoot and no drift, but the edge moved
to -0.483 V, since the divider's current into OUT must be carried by the sink, which the reverse pair
only gives with DS higher. 32 kOhm units, C_A 2.3 pF, C_B 0.5 pF: -0.5075 V flat (drift 0.02 mV).

**Fix.** 32 kOhm units with the bottom leg trimmed to 17.63 units (one unit of l = 63 um): pw_rev
gives -0.518 / -0.511 / -0.516 V at tt / ss_cold / ff_hot, lowest -0.518 / -0.519 / -0.516 V, drift
0.002 / 0.38 / 0.06 mV over the last 1 us.

**Settling of the reverse wake** (pw_rev, settle_us from REL to within 10 mV of the settled edge, the
top capacitor XCDA swept; the rest as above):

| XCDA | tt | ss_cold | ff_hot |
|---|---|---|---|
| 34 x 34 um (2.3 pF) | 1.07 us, lowest -0.518 V | 0.75 us, -0.519 V | lowest -0.516 V |
| 32 x 32 um | 0.96 us, -0.519 V | 1.47 us, -0.523 V | - |
| 30 x 30 um | 0.88 us, -0.520 V | 1.60 us, -0.527 V | - |
| 27 x 27 um | 0.78 us, -0.523 V | 1.65 us, -0.534 V | 0.96 us, -0.516 V |
| 24 x 24 um | 0.70 us, -0.526 V | - | - |

A smaller XCDA leaves DS lagging SENSE: at ss -40 C the well passes the edge by up to 23 mV and comes
back with the divider's own time constant (~0.5 us). 34 x 34 um is kept: the slowest of the three
corners is then 1.07 us (tt).
