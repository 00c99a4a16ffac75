# Monte Carlo: the ring's frequency over 200 dies on the model

Written by `make mc` (Makefile) on 2026-12-23, tree of commit 53544ae: `signoff sim benches/records.toml mc200 --corner tt`,
which runs `python3 benches/mc.py --dies 200 --seeds 8` (one thread a run, at most two at a time): the ring fit
(model/ringfit.py: the constant-current Vt of the ring's and the sensor's devices at tt, ss, ff, sf and fs, and the ring
as transistors with its wells held by bench sources, 125 C, VDDL 1.4 V, 5 ps maximum step; each run with the fit's
residual, and the runs left out of the fit), the kit's mc section at eight fixed seeds against the corners, the
model from block runs at tt, 125 C (benches/model.py), and 200 dies drawn with a fixed seed (model/montecarlo.py).
Ring frequencies of the dies come from the fit; the wells from the compiled Verilog-A model. Source: model.
sigma_reduction = sigma(f, wells at the rails) / sigma(f, wells on sumwell); p5 and p95 are its 90 % bootstrap
interval over the dies; bound is the same with ideal wells (each cancelling its device's shift through the fit,
clipped to the output ranges). The stretch row mc_stretch asks for at least 2.5.

Histogram: doc/img/mc_hist.png (doc/plot_mc.py, from this run's dies' table).

## signoff sim

```
mc200 tt: fit_runs=16, fit_terms=11, fit_rms_pct=0.1834, fit_max_pct=0.3938, heldout_runs=3, heldout_max_pct=0.2631, sensor_slope_n=0.6106, sensor_intercept_n_mv=-0.774, sensor_resid_n_mv=14.902, sensor_slope_p=0.6568, sensor_intercept_p_mv=8.836, sensor_resid_p_mv=25.353, mc_section_sigma_n_mv=2.704, corner_sigma_n_mv=12.935, mc_section_sigma_p_mv=11.729, corner_sigma_p_mv=31.398, draw_from_mc_section=0, dies=200, f_tt_mhz=287.43, sigma_rails_mhz=15.379, sigma_sumwell_mhz=10.208, sigma_ideal_mhz=6.0706, mean_rails_mhz=287.56, mean_sumwell_mhz=289.39, sigma_reduction=1.5066, sigma_reduction_p5=1.4956, sigma_reduction_p95=1.5147, bound=2.5334, bound_p5=2.2898, bound_p95=2.8313 and 8 more
```

## The bench's output

```
note: shifts at tt (125 C, mV): ring nMOS +0.00, ring pMOS +0.00, sensor nMOS +0.00, sensor pMOS +0.00
note: shifts at ss (125 C, mV): ring nMOS +37.59, ring pMOS +89.84, sensor nMOS +34.98, sensor pMOS +70.75
note: shifts at ff (125 C, mV): ring nMOS -40.02, ring pMOS -98.55, sensor nMOS -40.11, sensor pMOS -30.54
note: shifts at sf (125 C, mV): ring nMOS -76.60, ring pMOS +87.45, sensor nMOS -39.89, sensor pMOS +67.67
note: shifts at fs (125 C, mV): ring nMOS +77.39, ring pMOS -101.52, sensor nMOS +40.14, sensor pMOS -78.67
note: fit run tt VPW +0.000 V, VNW VDDL+0.000 V: 287.265 MHz, fit 287.431 MHz (+0.058 %)
note: fit run ss VPW +0.000 V, VNW VDDL+0.000 V: 222.908 MHz, fit 222.062 MHz (-0.380 %)
note: fit run ff VPW +0.000 V, VNW VDDL+0.000 V: 345.478 MHz, fit 345.937 MHz (+0.133 %)
note: fit run sf VPW +0.000 V, VNW VDDL+0.000 V: 278.953 MHz, fit 278.953 MHz (+0.000 %)
note: fit run fs VPW +0.000 V, VNW VDDL+0.000 V: 287.615 MHz, fit 287.615 MHz (+0.000 %)
note: fit run tt VPW -0.500 V, VNW VDDL+0.000 V: 268.122 MHz, fit 268.816 MHz (+0.259 %)
note: fit run tt VPW -0.250 V, VNW VDDL+0.000 V: 276.750 MHz, fit 276.784 MHz (+0.012 %)
note: fit run tt VPW +0.200 V, VNW VDDL+0.000 V: 297.977 MHz, fit 297.879 MHz (-0.033 %)
note: fit run tt VPW +0.400 V, VNW VDDL+0.000 V: 310.950 MHz, fit 310.042 MHz (-0.292 %)
note: fit run tt VPW +0.000 V, VNW VDDL-0.400 V: 305.858 MHz, fit 305.892 MHz (+0.011 %)
note: fit run tt VPW +0.000 V, VNW VDDL-0.200 V: 296.542 MHz, fit 296.767 MHz (+0.076 %)
note: fit run tt VPW +0.000 V, VNW VDDL+0.150 V: 280.439 MHz, fit 280.292 MHz (-0.052 %)
note: fit run ss VPW +0.400 V, VNW VDDL+0.000 V: 241.695 MHz, fit 242.647 MHz (+0.394 %)
note: fit run ss VPW +0.000 V, VNW VDDL-0.400 V: 245.504 MHz, fit 245.399 MHz (-0.043 %)
note: fit run ff VPW -0.500 V, VNW VDDL+0.000 V: 325.342 MHz, fit 324.627 MHz (-0.220 %)
note: fit run ff VPW +0.000 V, VNW VDDL+0.150 V: 340.548 MHz, fit 340.804 MHz (+0.075 %)
note: left-out run ss VPW +0.200 V, VNW VDDL-0.300 V: 249.309 MHz, fit 249.078 MHz (-0.093 %)
note: left-out run ff VPW -0.250 V, VNW VDDL+0.150 V: 329.642 MHz, fit 328.809 MHz (-0.253 %)
note: left-out run sf VPW +0.100 V, VNW VDDL-0.100 V: 290.112 MHz, fit 290.875 MHz (+0.263 %)
note: fit coefficients (MHz, V): 1 287.43, dn -495.9, dn^2 -247.33, vpw 47.951, vpw^2 21.441, dn*vpw -134.72, dp -459.05, dp^2 -636.69, w -47.202, w^2 -2.6264, dp*w -135.71
fit_runs = 16
fit_terms = 11
fit_rms_pct = 0.1834
fit_max_pct = 0.3938
heldout_runs = 3
heldout_max_pct = 0.2631
sensor_slope_n = 0.6106
sensor_intercept_n_mv = -0.774
sensor_resid_n_mv = 14.902
sensor_slope_p = 0.6568
sensor_intercept_p_mv = 8.836
sensor_resid_p_mv = 25.353
note: mc section, ring nMOS Vt at seeds 1 to 8 (mV): 549.29, 545.65, 540.83, 546.90, 546.21, 548.31, 548.81, 545.19
mc_section_sigma_n_mv = 2.704
corner_sigma_n_mv = 12.935
note: mc section, ring pMOS Vt at seeds 1 to 8 (mV): 569.90, 587.13, 574.39, 604.64, 584.64, 579.65, 569.10, 588.43
mc_section_sigma_p_mv = 11.729
corner_sigma_p_mv = 31.398
note: draw from corners: the mc section's sigma is 0.21 (nMOS) and 0.37 (pMOS) of the corners' (ss and ff as 3 sigma), outside 0.75 to 1.33: it does not span the corners' Vt spread, so the corners' shifts are taken as 3 sigma
draw_from_mc_section = 0
note: the model from block runs at tt, 125 C (benches/model.py, in the run folder's model/); the tt die's x = +1.41 mV, y = +2.03 mV against VTN0 and |VTP0| of model/fitted.json
note: 200 dies, seed 20260101, sigma 12.93 mV (nMOS) and 31.40 mV (pMOS), independent; bootstrap 2000 resamples, seed 20260102
dies = 200
f_tt_mhz = 287.431
sigma_rails_mhz = 15.3793
sigma_sumwell_mhz = 10.2079
sigma_ideal_mhz = 6.0706
mean_rails_mhz = 287.556
mean_sumwell_mhz = 289.393
sigma_reduction = 1.5066
sigma_reduction_p5 = 1.4956
sigma_reduction_p95 = 1.5147
bound = 2.5334
bound_p5 = 2.2898
bound_p95 = 2.8313
note: range hits: a well within 5 mV of the model sweep's own extreme (VPW -0.5175 to 0.3823 V, VNW 1.0145 to 1.5616 V); ideal wells at their clip
pw_forward_hits = 0
pw_reverse_hits = 0
nw_forward_hits = 0
nw_reverse_hits = 2
ideal_pw_forward_hits = 0
ideal_pw_reverse_hits = 0
ideal_nw_forward_hits = 16
ideal_nw_reverse_hits = 64
note: with the sensor map from ss, tt and ff alone (slopes 0.968 nMOS, 0.534 pMOS), sigma_reduction would be 1.4700
note: the dies' table: dies.csv in the run folder
```
