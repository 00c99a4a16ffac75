# Ring time step: 5 ps against 2.5 ps

Written by `make ring-step` (Makefile) on 2026-12-23: `signoff sim benches/records.toml ring_step --corner C --at temp=125`,
which runs benches/spread.py --halve: the six ring frequencies of the spread row at a 5 ps maximum step,
then again at 2.5 ps; step_change_pct is the largest change of any of them (at most 0.1 % holds the step converged).

## tt

```
ring_step tt temp=125.0: sumwell_ss_ring_mhz=249.26, sumwell_ss_vpw_v=0.18557, sumwell_ss_vnw_v=1.0887, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.27, sumwell_tt_vpw_v=0.0055129, sumwell_tt_vnw_v=1.4056, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=329.71, sumwell_ff_vpw_v=-0.23636, sumwell_ff_vnw_v=1.5648, rails_ff_ring_mhz=345.48, ratio=0.6564, sumwell_ss_ring_mhz_half=249.29, sumwell_ss_vpw_v_half=0.18558, sumwell_ss_vnw_v_half=1.0887, rails_ss_ring_mhz_half=222.92, sumwell_tt_ring_mhz_half=287.32, sumwell_tt_vpw_v_half=0.0055138, sumwell_tt_vnw_v_half=1.4056, rails_tt_ring_mhz_half=287.3, sumwell_ff_ring_mhz_half=329.76, sumwell_ff_vpw_v_half=-0.23636, sumwell_ff_vnw_v_half=1.5648, rails_ff_ring_mhz_half=345.54, ratio_half=0.65623, step_change_pct=0.0177
```

## ss_cold

```
ring_step ss_cold temp=125.0: sumwell_ss_ring_mhz=249.29, sumwell_ss_vpw_v=0.19006, sumwell_ss_vnw_v=1.0918, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.27, sumwell_tt_vpw_v=0.0094921, sumwell_tt_vnw_v=1.4098, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=329.81, sumwell_ff_vpw_v=-0.23347, sumwell_ff_vnw_v=1.5652, rails_ff_ring_mhz=345.48, ratio=0.65691, sumwell_ss_ring_mhz_half=249.33, sumwell_ss_vpw_v_half=0.19006, sumwell_ss_vnw_v_half=1.0918, rails_ss_ring_mhz_half=222.92, sumwell_tt_ring_mhz_half=287.31, sumwell_tt_vpw_v_half=0.009493, sumwell_tt_vnw_v_half=1.4098, rails_tt_ring_mhz_half=287.3, sumwell_ff_ring_mhz_half=329.86, sumwell_ff_vpw_v_half=-0.23347, sumwell_ff_vnw_v_half=1.5652, rails_ff_ring_mhz_half=345.54, ratio_half=0.65672, step_change_pct=0.0177
```

## ff_hot

```
ring_step ff_hot temp=125.0: sumwell_ss_ring_mhz=249.38, sumwell_ss_vpw_v=0.1832, sumwell_ss_vnw_v=1.0847, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.31, sumwell_tt_vpw_v=0.003164, sumwell_tt_vnw_v=1.4023, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=329.74, sumwell_ff_vpw_v=-0.23721, sumwell_ff_vnw_v=1.5628, rails_ff_ring_mhz=345.48, ratio=0.65558, sumwell_ss_ring_mhz_half=249.41, sumwell_ss_vpw_v_half=0.1832, sumwell_ss_vnw_v_half=1.0847, rails_ss_ring_mhz_half=222.92, sumwell_tt_ring_mhz_half=287.36, sumwell_tt_vpw_v_half=0.003165, sumwell_tt_vnw_v_half=1.4023, rails_tt_ring_mhz_half=287.3, sumwell_ff_ring_mhz_half=329.79, sumwell_ff_vpw_v_half=-0.23721, sumwell_ff_vnw_v_half=1.5628, rails_ff_ring_mhz_half=345.54, ratio_half=0.65543, step_change_pct=0.0177
```

