# Spread ratio with the wells at the output ranges' edges

Written by `make spread-edges` (Makefile) on 2026-12-24: `signoff sim benches/records.toml spread_edges --corner C --at temp=125`,
which runs benches/spread.py --edges: the spread row's six ring frequencies (sumwell and the rails, at ss, tt, ff),
then the ring at ss with both wells at their forward edges (VPW +0.4 V, VNW VDDL - 0.4 V) and at ff at their reverse
edges (VPW -0.5 V, VNW VDDL + 0.15 V), held by bench sources. edge_ratio is the spread ratio with those in place of
sumwell's wells: the lowest that a controller held to the output ranges can reach, against the stretch row's 0.4.

## tt

```
spread_edges tt temp=125.0: sumwell_ss_ring_mhz=206.75, sumwell_ss_vpw_v=0.17697, sumwell_ss_vnw_v=1.0178, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.32, sumwell_tt_vpw_v=-0.002457, sumwell_tt_vnw_v=1.404, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.88, sumwell_ff_vpw_v=-0.24365, sumwell_ff_vnw_v=1.5616, rails_ff_ring_mhz=288.08, ratio=0.64845, edges_ss_ring_mhz=217.92, edges_ff_ring_mhz=267.75, edge_ratio=0.47378
```

## ss_cold

```
spread_edges ss_cold temp=125.0: sumwell_ss_ring_mhz=206.88, sumwell_ss_vpw_v=0.17984, sumwell_ss_vnw_v=1.0176, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.52, sumwell_tt_vpw_v=0.00025769, sumwell_tt_vnw_v=1.4014, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.96, sumwell_ff_vpw_v=-0.24175, sumwell_ff_vnw_v=1.5611, rails_ff_ring_mhz=288.08, ratio=0.6474, edges_ss_ring_mhz=217.92, edges_ff_ring_mhz=267.75, edge_ratio=0.47378
```

## ff_hot

```
spread_edges ff_hot temp=125.0: sumwell_ss_ring_mhz=206.69, sumwell_ss_vpw_v=0.1756, sumwell_ss_vnw_v=1.0178, rails_ss_ring_mhz=182.9, sumwell_tt_ring_mhz=237.2, sumwell_tt_vpw_v=-0.0039681, sumwell_tt_vnw_v=1.4058, rails_tt_ring_mhz=237.56, sumwell_ff_ring_mhz=274.88, sumwell_ff_vpw_v=-0.24379, sumwell_ff_vnw_v=1.5617, rails_ff_ring_mhz=288.08, ratio=0.64925, edges_ss_ring_mhz=217.92, edges_ff_ring_mhz=267.75, edge_ratio=0.47378
```

