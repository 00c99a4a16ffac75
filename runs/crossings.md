# Crossings

Written by `make crossings` (Makefile) on 2026-12-23, tree of commit b3ae960: `signoff sim benches/records.toml BENCH --corner C`
for BENCH in eq, loop and wake and C in ss_cold ff_hot_lowv ss_cold_rclow ff_hot_rchigh (benches/records.toml: ss_cold is the sign-off corner,
ss, -40 C, low supplies with high res and cap; ff_hot_lowv is ff, 125 C, VDDA 1.71 V, VNEG -0.76 V;
ss_cold_rclow is ss transistors, -40 C, low supplies with low res and cap; ff_hot_rchigh is ff, 125 C,
high supplies with high res and cap), the four corners at once, one thread each. The drawn cells as
their extraction, the rest schematic with estimated wire loads. Every row line is printed, met or missed.

## ss_cold

```
eq ss_cold: pwell_err_mv=164.67, nwell_err_mv=18.99, own_pw_mv=19.951, own_nw_mv=15.883, own_vpw=0.38005, own_vnw=1.0159, own_xn_mv=164.83, own_yp_mv=400.44
row eq_pwell, missed on the schematic: 164.6667 mV (at most 30) at ss_cold
row eq_nwell, met on the schematic: 18.99007 mV (at most 30) at ss_cold
loop ss_cold: gbw_pw_mid_hz=8.6831e+05, gbw_nw_mid_hz=7.4299e+05, ph_pw_mid=1.0915, ph_pw_fwd=1.7703, ph_pw_rev=1.7792, ph_nw_mid=1.4173, ph_nw_fwd=1.5223, ph_nw_rev=1.4734, ph_pw_mid5=1.4064, ph_pw_fwd5=0.91876, ph_pw_rev5=1.5839, ph_nw_mid5=1.5752, ph_nw_fwd5=1.2172, ph_nw_rev5=1.6557, dc_gain_pw_db=71.451, dc_gain_nw_db=62.469, pm_pw_mid=62.54, pm_pw_fwd=101.43, pm_pw_rev=101.94, pm_nw_mid=81.207, pm_nw_fwd=87.224, pm_nw_rev=84.421, pwell_pm_deg=62.54, nwell_pm_deg=81.207, pwell_pm5_deg=52.641, nwell_pm5_deg=69.74
row pm_pwell, met on the schematic: 62.54035 deg (at least 50) at ss_cold
row pm_nwell, met on the schematic: 81.20691 deg (at least 50) at ss_cold
row pm5_pwell, met on the schematic: 52.6408 deg (at least 50) at ss_cold
row pm5_nwell, met on the schematic: 69.74019 deg (at least 50) at ss_cold
wake ss_cold: ben_lo_v=3.3325e-09, ben_hi_v=1.71, rel_lo_v=3.3459e-09, rel_hi_v=1.71, reln_lo_v=-0.76, reln_hi_v=1.71, pwell_settle_us_own=1.1835, pwell_settle_us_inside=1.6256, pwell_settle_us_reverse=1.7669, pwell_settle_us=1.7669, nwell_settle_us_own=0.7602, nwell_settle_us_inside=1.3526, nwell_settle_us_reverse=0.7395, nwell_settle_us=1.3526
row wake_pwell, met on the schematic: 1.7669 us (at most 2) at ss_cold
row wake_nwell, met on the schematic: 1.3526 us (at most 2) at ss_cold
```

## ff_hot_lowv

```
eq ff_hot_lowv: pwell_err_mv=19.651, nwell_err_mv=14.982, own_pw_mv=6.2904, own_nw_mv=4.688, own_vpw=-0.23786, own_vnw=1.5547, own_xn_mv=-40.112, own_yp_mv=-30.536
row eq_pwell, met on the schematic: 19.65121 mV (at most 30) at ff_hot_lowv
row eq_nwell, met on the schematic: 14.98195 mV (at most 30) at ff_hot_lowv
loop ff_hot_lowv: gbw_pw_mid_hz=7.1886e+05, gbw_nw_mid_hz=6.3388e+05, ph_pw_mid=1.1505, ph_pw_fwd=1.6928, ph_pw_rev=1.7554, ph_nw_mid=1.2507, ph_nw_fwd=1.2341, ph_nw_rev=1.2665, ph_pw_mid5=1.5233, ph_pw_fwd5=0.88242, ph_pw_rev5=1.4755, ph_nw_mid5=1.435, ph_nw_fwd5=0.90176, ph_nw_rev5=1.4368, dc_gain_pw_db=66.558, dc_gain_nw_db=58.989, pm_pw_mid=65.921, pm_pw_fwd=96.988, pm_pw_rev=100.58, pm_nw_mid=71.657, pm_nw_fwd=70.709, pm_nw_rev=72.564, pwell_pm_deg=65.921, nwell_pm_deg=70.709, pwell_pm5_deg=50.559, nwell_pm5_deg=51.667
row pm_pwell, met on the schematic: 65.92063 deg (at least 50) at ff_hot_lowv
row pm_nwell, met on the schematic: 70.70878 deg (at least 50) at ff_hot_lowv
row pm5_pwell, met on the schematic: 50.55882 deg (at least 50) at ff_hot_lowv
row pm5_nwell, met on the schematic: 51.66695 deg (at least 50) at ff_hot_lowv
wake ff_hot_lowv: ben_lo_v=1.0785e-06, ben_hi_v=1.71, rel_lo_v=1.0785e-06, rel_hi_v=1.71, reln_lo_v=-0.76, reln_hi_v=1.71, pwell_settle_us_own=1.8121, pwell_settle_us_inside=1.9682, pwell_settle_us_reverse=1.8316, pwell_settle_us=1.9682, nwell_settle_us_own=1.1461, nwell_settle_us_inside=1.2835, nwell_settle_us_reverse=0.9332, nwell_settle_us=1.2835
row wake_pwell, met on the schematic: 1.9682 us (at most 2) at ff_hot_lowv
row wake_nwell, met on the schematic: 1.2835 us (at most 2) at ff_hot_lowv
```

## ss_cold_rclow

```
eq ss_cold_rclow: pwell_err_mv=75.538, nwell_err_mv=16.672, own_pw_mv=18.96, own_nw_mv=15.881, own_vpw=0.38104, own_vnw=1.0159, own_xn_mv=164.83, own_yp_mv=400.44
row eq_pwell, missed on the schematic: 75.53836 mV (at most 30) at ss_cold_rclow
row eq_nwell, met on the schematic: 16.67163 mV (at most 30) at ss_cold_rclow
loop ss_cold_rclow: gbw_pw_mid_hz=1.0321e+06, gbw_nw_mid_hz=9.0169e+05, ph_pw_mid=0.96005, ph_pw_fwd=1.7342, ph_pw_rev=1.7927, ph_nw_mid=1.2946, ph_nw_fwd=1.2876, ph_nw_rev=1.3689, ph_pw_mid5=1.2653, ph_pw_fwd5=0.8417, ph_pw_rev5=1.5359, ph_nw_mid5=1.4713, ph_nw_fwd5=1.0255, ph_nw_rev5=1.4844, dc_gain_pw_db=71.702, dc_gain_nw_db=62.509, pm_pw_mid=55.007, pm_pw_fwd=99.36, pm_pw_rev=102.71, pm_nw_mid=74.176, pm_nw_fwd=73.777, pm_nw_rev=78.431, pwell_pm_deg=55.007, nwell_pm_deg=73.777, pwell_pm5_deg=48.226, nwell_pm5_deg=58.757
row pm_pwell, met on the schematic: 55.00703 deg (at least 50) at ss_cold_rclow
row pm_nwell, met on the schematic: 73.77674 deg (at least 50) at ss_cold_rclow
row pm5_pwell, missed on the schematic: 48.22599 deg (at least 50) at ss_cold_rclow
row pm5_nwell, met on the schematic: 58.75688 deg (at least 50) at ss_cold_rclow
wake ss_cold_rclow: ben_lo_v=3.3325e-09, ben_hi_v=1.71, rel_lo_v=3.3459e-09, rel_hi_v=1.71, reln_lo_v=-0.76, reln_hi_v=1.71, pwell_settle_us_own=0.9284, pwell_settle_us_inside=0.9815, pwell_settle_us_reverse=1.2471, pwell_settle_us=1.2471, nwell_settle_us_own=0.7074, nwell_settle_us_inside=1.0597, nwell_settle_us_reverse=0.6924, nwell_settle_us=1.0597
row wake_pwell, met on the schematic: 1.2471 us (at most 2) at ss_cold_rclow
row wake_nwell, met on the schematic: 1.0597 us (at most 2) at ss_cold_rclow
```

## ff_hot_rchigh

```
eq ff_hot_rchigh: pwell_err_mv=23.618, nwell_err_mv=20.29, own_pw_mv=6.7445, own_nw_mv=10.465, own_vpw=-0.25089, own_vnw=1.5605, own_xn_mv=-40.112, own_yp_mv=-30.536
row eq_pwell, met on the schematic: 23.61771 mV (at most 30) at ff_hot_rchigh
row eq_nwell, met on the schematic: 20.28979 mV (at most 30) at ff_hot_rchigh
loop ff_hot_rchigh: gbw_pw_mid_hz=6.2132e+05, gbw_nw_mid_hz=5.2478e+05, ph_pw_mid=1.2638, ph_pw_fwd=1.6943, ph_pw_rev=1.7165, ph_nw_mid=1.3594, ph_nw_fwd=1.4672, ph_nw_rev=1.3542, ph_pw_mid5=1.6123, ph_pw_fwd5=0.95962, ph_pw_rev5=1.4851, ph_nw_mid5=1.5169, ph_nw_fwd5=1.1521, ph_nw_rev5=1.5852, dc_gain_pw_db=67.69, dc_gain_nw_db=59.923, pm_pw_mid=72.408, pm_pw_fwd=97.075, pm_pw_rev=98.346, pm_nw_mid=77.887, pm_nw_fwd=84.062, pm_nw_rev=77.592, pwell_pm_deg=72.408, nwell_pm_deg=77.592, pwell_pm5_deg=54.982, nwell_pm5_deg=66.008
row pm_pwell, met on the schematic: 72.40811 deg (at least 50) at ff_hot_rchigh
row pm_nwell, met on the schematic: 77.59195 deg (at least 50) at ff_hot_rchigh
row pm5_pwell, met on the schematic: 54.98197 deg (at least 50) at ff_hot_rchigh
row pm5_nwell, met on the schematic: 66.00766 deg (at least 50) at ff_hot_rchigh
wake ff_hot_rchigh: ben_lo_v=1.2614e-06, ben_hi_v=1.89, rel_lo_v=1.2614e-06, rel_hi_v=1.89, reln_lo_v=-0.84, reln_hi_v=1.89, pwell_settle_us_own=2.1517, pwell_settle_us_inside=1.8516, pwell_settle_us_reverse=1.9804, pwell_settle_us=2.1517, nwell_settle_us_own=0.8987, nwell_settle_us_inside=1.6296, nwell_settle_us_reverse=0.9058, nwell_settle_us=1.6296
row wake_pwell, missed on the schematic: 2.1517 us (at most 2) at ff_hot_rchigh
row wake_nwell, met on the schematic: 1.6296 us (at most 2) at ff_hot_rchigh
```

