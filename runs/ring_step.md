# Ring time step: 5 ps against 2.5 ps

Written by `make ring-step` (Makefile) on 2026-12-24: `signoff sim benches/records.toml ring_step --corner C --at temp=125`,
which runs benches/spread.py --halve: the six ring frequencies of the spread row at a 5 ps maximum step,
then again at 2.5 ps; step_change_pct is the largest change of any of them (at most 0.1 % holds the step converged).

## tt

```
ring_step tt temp=125.0: sumwell_ss_ring_mhz=206.75, sumwell_ss_vpw_v=0.17697, sumwell_ss_vnw_v=1.0178, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.32, sumwell_tt_vpw_v=-0.002457, sumwell_tt_vnw_v=1.404, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.88, sumwell_ff_vpw_v=-0.24365, sumwell_ff_vnw_v=1.5616, rails_ff_ring_mhz=288.08, ratio=0.64845, sumwell_ss_ring_mhz_half=206.76, sumwell_ss_vpw_v_half=0.17697, sumwell_ss_vnw_v_half=1.0178, rails_ss_ring_mhz_half=182.91, sumwell_tt_ring_mhz_half=237.35, sumwell_tt_vpw_v_half=-0.0024555, sumwell_tt_vnw_v_half=1.404, rails_tt_ring_mhz_half=237.58, sumwell_ff_ring_mhz_half=274.92, sumwell_ff_vpw_v_half=-0.24365, sumwell_ff_vnw_v_half=1.5616, rails_ff_ring_mhz_half=288.11, ratio_half=0.64851, step_change_pct=0.0138
```

## ss_cold

```
ring_step ss_cold temp=125.0: sumwell_ss_ring_mhz=206.88, sumwell_ss_vpw_v=0.17984, sumwell_ss_vnw_v=1.0176, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.52, sumwell_tt_vpw_v=0.00025769, sumwell_tt_vnw_v=1.4014, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.96, sumwell_ff_vpw_v=-0.24175, sumwell_ff_vnw_v=1.5611, rails_ff_ring_mhz=288.08, ratio=0.6474, sumwell_ss_ring_mhz_half=206.89, sumwell_ss_vpw_v_half=0.17984, sumwell_ss_vnw_v_half=1.0176, rails_ss_ring_mhz_half=182.91, sumwell_tt_ring_mhz_half=237.55, sumwell_tt_vpw_v_half=0.00025878, sumwell_tt_vnw_v_half=1.4014, rails_tt_ring_mhz_half=237.58, sumwell_ff_ring_mhz_half=274.99, sumwell_ff_vpw_v_half=-0.24175, sumwell_ff_vnw_v_half=1.5611, rails_ff_ring_mhz_half=288.11, ratio_half=0.64748, step_change_pct=0.0138
```

## ff_hot

```
ring_step ff_hot temp=125.0: sumwell_ss_ring_mhz=206.69, sumwell_ss_vpw_v=0.1756, sumwell_ss_vnw_v=1.0178, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.2, sumwell_tt_vpw_v=-0.0039681, sumwell_tt_vnw_v=1.4058, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.88, sumwell_ff_vpw_v=-0.24379, sumwell_ff_vnw_v=1.5617, rails_ff_ring_mhz=288.08, ratio=0.64925, sumwell_ss_ring_mhz_half=206.7, sumwell_ss_vpw_v_half=0.1756, sumwell_ss_vnw_v_half=1.0178, rails_ss_ring_mhz_half=182.91, sumwell_tt_ring_mhz_half=237.22, sumwell_tt_vpw_v_half=-0.0039666, sumwell_tt_vnw_v_half=1.4058, rails_tt_ring_mhz_half=237.58, sumwell_ff_ring_mhz_half=274.91, sumwell_ff_vpw_v_half=-0.24379, sumwell_ff_vnw_v_half=1.5617, rails_ff_ring_mhz_half=288.11, ratio_half=0.64933, step_change_pct=0.0135
```

