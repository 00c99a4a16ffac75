# Spread ratio with the wells at the output ranges' edges

Written by `make spread-edges` (Makefile) on 2026-12-23: `signoff sim benches/records.toml spread_edges --corner C --at temp=125`,
which runs benches/spread.py --edges: the spread row's six ring frequencies (sumwell and the rails, at ss, tt, ff),
then the ring at ss with both wells at their forward edges (VPW +0.4 V, VNW VDDL - 0.4 V) and at ff at their reverse
edges (VPW -0.5 V, VNW VDDL + 0.15 V), held by bench sources. edge_ratio is the spread ratio with those in place of
sumwell's wells: the lowest that a controller held to the output ranges can reach, against the stretch row's 0.4.

## tt

```
spread_edges tt temp=125.0: sumwell_ss_ring_mhz=249.42, sumwell_ss_vpw_v=0.18649, sumwell_ss_vnw_v=1.0868, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.38, sumwell_tt_vpw_v=0.006244, sumwell_tt_vnw_v=1.4041, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=329.96, sumwell_ff_vpw_v=-0.23553, sumwell_ff_vnw_v=1.558, rails_ff_ring_mhz=345.48, ratio=0.65688, edges_ss_ring_mhz=267.22, edges_ff_ring_mhz=320.85, edge_ratio=0.43755
```

## ss_cold

```
spread_edges ss_cold temp=125.0: sumwell_ss_ring_mhz=249.8, sumwell_ss_vpw_v=0.19112, sumwell_ss_vnw_v=1.0844, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.69, sumwell_tt_vpw_v=0.010286, sumwell_tt_vnw_v=1.4015, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=330.13, sumwell_ff_vpw_v=-0.23265, sumwell_ff_vnw_v=1.5562, rails_ff_ring_mhz=345.48, ratio=0.65443, edges_ss_ring_mhz=267.22, edges_ff_ring_mhz=320.85, edge_ratio=0.43755
```

## ff_hot

```
spread_edges ff_hot temp=125.0: sumwell_ss_ring_mhz=249.25, sumwell_ss_vpw_v=0.18404, sumwell_ss_vnw_v=1.0876, rails_ss_ring_mhz=222.91, sumwell_tt_ring_mhz=287.18, sumwell_tt_vpw_v=0.0038755, sumwell_tt_vnw_v=1.4058, rails_tt_ring_mhz=287.26, sumwell_ff_ring_mhz=329.91, sumwell_ff_vpw_v=-0.23633, sumwell_ff_vnw_v=1.5586, rails_ff_ring_mhz=345.48, ratio=0.65832, edges_ss_ring_mhz=267.22, edges_ff_ring_mhz=320.85, edge_ratio=0.43755
```

