# Monte Carlo: the ring's frequency over 200 dies on the model

Written by `make mc` (Makefile) on 2026-12-24, tree of commit 6b5ae3e: `signoff sim benches/records.toml mc200 --corner tt`,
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
mc200 tt: fit_runs=16, fit_terms=11, fit_rms_pct=0.182, fit_max_pct=0.395, heldout_runs=3, heldout_max_pct=0.2857, sensor_slope_n=0.6106, sensor_intercept_n_mv=-0.774, sensor_resid_n_mv=14.902, sensor_slope_p=1, sensor_intercept_p_mv=0, sensor_resid_p_mv=0, mc_section_sigma_n_mv=2.704, corner_sigma_n_mv=12.935, mc_section_sigma_p_mv=11.974, corner_sigma_p_mv=31.722, draw_from_mc_section=0, dies=200, f_tt_mhz=237.66, sigma_rails_mhz=13.184, sigma_sumwell_mhz=7.8137, sigma_ideal_mhz=5.5069, mean_rails_mhz=237.82, mean_sumwell_mhz=238.15, sigma_reduction=1.6873, sigma_reduction_p5=1.6371, sigma_reduction_p95=1.737, bound=2.394, bound_p5=2.1768, bound_p95=2.6561 and 8 more
```

## The bench's output

```
note: shifts at tt (125 C, mV): ring nMOS +0.00, ring pMOS +0.00, sensor nMOS +0.00, sensor pMOS +0.00
note: shifts at ss (125 C, mV): ring nMOS +37.59, ring pMOS +90.61, sensor nMOS +34.98, sensor pMOS +90.61
note: shifts at ff (125 C, mV): ring nMOS -40.02, ring pMOS -99.72, sensor nMOS -40.11, sensor pMOS -99.72
note: shifts at sf (125 C, mV): ring nMOS -76.60, ring pMOS +87.30, sensor nMOS -39.89, sensor pMOS +87.30
note: shifts at fs (125 C, mV): ring nMOS +77.39, ring pMOS -101.23, sensor nMOS +40.14, sensor pMOS -101.23
note: fit run tt VPW +0.000 V, VNW VDDL+0.000 V: 237.565 MHz, fit 237.656 MHz (+0.038 %)
note: fit run ss VPW +0.000 V, VNW VDDL+0.000 V: 182.898 MHz, fit 182.216 MHz (-0.373 %)
note: fit run ff VPW +0.000 V, VNW VDDL+0.000 V: 288.078 MHz, fit 288.426 MHz (+0.121 %)
note: fit run sf VPW +0.000 V, VNW VDDL+0.000 V: 230.592 MHz, fit 230.592 MHz (+0.000 %)
note: fit run fs VPW +0.000 V, VNW VDDL+0.000 V: 238.138 MHz, fit 238.138 MHz (+0.000 %)
note: fit run tt VPW -0.500 V, VNW VDDL+0.000 V: 221.984 MHz, fit 222.550 MHz (+0.255 %)
note: fit run tt VPW -0.250 V, VNW VDDL+0.000 V: 229.029 MHz, fit 229.073 MHz (+0.019 %)
note: fit run tt VPW +0.200 V, VNW VDDL+0.000 V: 246.062 MHz, fit 246.006 MHz (-0.023 %)
note: fit run tt VPW +0.400 V, VNW VDDL+0.000 V: 256.426 MHz, fit 255.675 MHz (-0.293 %)
note: fit run tt VPW +0.000 V, VNW VDDL-0.400 V: 251.988 MHz, fit 252.019 MHz (+0.012 %)
note: fit run tt VPW +0.000 V, VNW VDDL-0.200 V: 244.899 MHz, fit 245.110 MHz (+0.086 %)
note: fit run tt VPW +0.000 V, VNW VDDL+0.150 V: 231.845 MHz, fit 231.709 MHz (-0.059 %)
note: fit run ss VPW +0.400 V, VNW VDDL+0.000 V: 197.666 MHz, fit 198.447 MHz (+0.395 %)
note: fit run ss VPW +0.000 V, VNW VDDL-0.400 V: 200.762 MHz, fit 200.663 MHz (-0.049 %)
note: fit run ff VPW -0.500 V, VNW VDDL+0.000 V: 271.528 MHz, fit 270.941 MHz (-0.216 %)
note: fit run ff VPW +0.000 V, VNW VDDL+0.150 V: 283.925 MHz, fit 284.164 MHz (+0.084 %)
note: left-out run ss VPW +0.200 V, VNW VDDL-0.300 V: 203.747 MHz, fit 203.712 MHz (-0.017 %)
note: left-out run ff VPW -0.250 V, VNW VDDL+0.150 V: 274.991 MHz, fit 274.391 MHz (-0.218 %)
note: left-out run sf VPW +0.100 V, VNW VDDL-0.100 V: 239.607 MHz, fit 240.291 MHz (+0.286 %)
note: fit coefficients (MHz, V): 1 237.66, dn -421.28, dn^2 -291, vpw 38.453, vpw^2 16.481, dn*vpw -118.86, dp -390.74, dp^2 -461.44, w -38.631, w^2 -6.8075, dp*w -112.7
fit_runs = 16
fit_terms = 11
fit_rms_pct = 0.1820
fit_max_pct = 0.3950
heldout_runs = 3
heldout_max_pct = 0.2857
sensor_slope_n = 0.6106
sensor_intercept_n_mv = -0.774
sensor_resid_n_mv = 14.902
sensor_slope_p = 1.0000
sensor_intercept_p_mv = 0.000
sensor_resid_p_mv = 0.000
note: mc section, ring nMOS Vt at seeds 1 to 8 (mV): 549.29, 545.65, 540.83, 546.90, 546.21, 548.31, 548.81, 545.19
mc_section_sigma_n_mv = 2.704
corner_sigma_n_mv = 12.935
note: mc section, ring pMOS Vt at seeds 1 to 8 (mV): 612.53, 630.21, 617.09, 647.91, 627.58, 622.47, 611.65, 631.51
mc_section_sigma_p_mv = 11.974
corner_sigma_p_mv = 31.722
note: draw from corners: the mc section's sigma is 0.21 (nMOS) and 0.38 (pMOS) of the corners' (ss and ff as 3 sigma), outside 0.75 to 1.33: it does not span the corners' Vt spread, so the corners' shifts are taken as 3 sigma
draw_from_mc_section = 0
note: the model from block runs at tt, 125 C (benches/model.py, in the run folder's model/); the tt die's x = +1.41 mV, y = +3.27 mV against VTN0 and |VTP0| of model/fitted.json
note: 200 dies, seed 20260101, sigma 12.93 mV (nMOS) and 31.72 mV (pMOS), independent; bootstrap 2000 resamples, seed 20260102
dies = 200
f_tt_mhz = 237.656
sigma_rails_mhz = 13.1837
sigma_sumwell_mhz = 7.8137
sigma_ideal_mhz = 5.5069
mean_rails_mhz = 237.818
mean_sumwell_mhz = 238.153
sigma_reduction = 1.6873
sigma_reduction_p5 = 1.6371
sigma_reduction_p95 = 1.7370
bound = 2.3940
bound_p5 = 2.1768
bound_p95 = 2.6561
note: range hits: a well within 5 mV of the model sweep's own extreme (VPW -0.5175 to 0.3823 V, VNW 1.0145 to 1.5616 V); ideal wells at their clip
pw_forward_hits = 0
pw_reverse_hits = 0
nw_forward_hits = 0
nw_reverse_hits = 30
ideal_pw_forward_hits = 0
ideal_pw_reverse_hits = 0
ideal_nw_forward_hits = 19
ideal_nw_reverse_hits = 65
note: with the sensor map from ss, tt and ff alone (slopes 0.968 nMOS, 1.000 pMOS), sigma_reduction would be 1.7810
note: the dies' table: dies.csv in the run folder
```
