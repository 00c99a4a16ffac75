# R11: every 1.8 V device's largest terminal difference at ff_hot

Written by `make r11` (Makefile) on 2026-12-23, tree of commit c1f050c, in 515 s on one thread:
`signoff sim benches/design/r11.toml r11 --corner ff_hot --out build/r11/sim -j 1`, whose deck build/r11/r11.sp benches/r11.py wrote from benches/range.sp: the range bench's four cases
(1 events: VDDL first, then VDDA and VNEG slowly, wake, EN toggling, reset, a VDDL outage with VDDA up; 2 VDDA first;
3 VDDA slow; 4 the reverse hold) at ff_hot (ff, 125 C, VDDA 1.89 V, VNEG -0.84 V, VDDL 1.4 V, low res and cap), and after
each case, for every 1.8 V device (by model name: nfet_01v8, pfet_01v8 and their lvt and hvt kinds), the largest of
max(d, g, s, b) - min(d, g, s, b) over the case, sampled at every time point of the transient. sw_square_n, sw_net_pw and
sw_amp_pw as their extraction (device names X0... and the nets as Magic names them), the rest schematic with junction
areas and estimated wire loads; the level shifters as the kit's cells. Limit 1.95 V (design review R11, L1).

The range bench's own figures in this run:

```
r11 ff_hot: pwh=0.0016754..0.38351, pwlo=-0.51504..-0.0034931, nwf=0.96179..1.364, nwh=1.4009..1.5754, nxe=0.0023425..0.031807, nxm=1.8882..1.8889, pwell_min_v=-0.51502, nwell_max_v=1.5621, pw_a=-0.51455, pw_b=-0.51504, nw_a=1.5625, nw_b=1.5621, pwell_max_v=0.38351, nwell_min_v=0.96179, pwell_low_v=-0.51504, nwell_high_v=1.5754, pw_drift_mv=0.4852, nw_drift_mv=0.383, nwx_err_mv=31.807, nwx_max_v=1.8889
```

## Worst device of each block

| block | instances | 1.8 V devices | worst device | model | terminals (d g s b) | pair | largest difference | case | instant |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 2 | 44 | xdut.xls_rel.x10 | nfet_01v8 | d=a_714_47# g=a s=vgnd b=vgnd | d 1.8900 V to g -0.1397 V | 2.0297 V | 1 (events) | 4.5250 us |
| sw_bias | 1 | 13 | xdut.xbias.xm6 | nfet_01v8 | d=pg g=ibias s=vss b=vss | d 1.9620 V to s/b +0.0000 V | 1.9620 V | 2 (VDDA first) | 1.0630 us |
| sw_vddl_ok | 1 | 22 | xdut.xok.xman1 | nfet_01v8 | d=rgb g=ok s=na b=vss | d 1.8900 V to s -0.0543 V | 1.9443 V | 2 (VDDA first) | 0.3842 us |
| sw_sense_n | 1 | 35 | xdut.xpw.xsense.xs1 | pfet_01v8 | d=vsn g=bias s=vdda b=vdda | s/b 1.8900 V to d -0.0614 V | 1.9514 V | 4 (reverse hold) | 0.3260 us |
| sw_square_n | 1 | 60 | xdut.xpw.xsq.x66 | pfet_01v8 | d=iout g=s1 s=vdda b=vdda | s/b 1.8598 V to d -0.1097 V | 1.9694 V | 2 (VDDA first) | 0.2952 us |
| sw_amp_pw | 1 | 22 | xdut.xpw.xamp.x113 | pfet_01v8 | d=vddl g=okr s=ng b=vddl | d/b 1.4000 V to s -0.0332 V | 1.4332 V | 4 (reverse hold) | 0.5278 us |
| sw_sense_p | 1 | 35 | xdut.xnw.xsense.xk1 | nfet_01v8 | d=vsp g=bias s=vss b=vss | d 1.6814 V to s/b +0.0000 V | 1.6814 V | 1 (events) | 1.2913 us |
| sw_square_p | 1 | 57 | xdut.xnw.xsq.xpa0 | pfet_01v8 | d=rxa g=bias s=vdda b=vdda | s/b 1.8900 V to d -0.0034 V | 1.8934 V | 2 (VDDA first) | 1.0934 us |
| sw_amp_nw | 1 | 106 | xdut.xnw.xamp.xmf1 | nfet_01v8 | d=fa g=sense s=ft b=vss | d 2.0445 V to b +0.0000 V | 2.0445 V | 4 (reverse hold) | 0.3917 us |

Blocks walked with no 1.8 V device (their devices by kind, not judged here):

- sw_lvl_neg (1 instance(s)): 5 nfet_g5v0d10v5, 5 pfet_g5v0d10v5
- sw_net_nw (1 instance(s)): 28 res_high_po
- sw_net_pw (1 instance(s)): 32 res_high_po_0p69

Devices of other kinds in the blocks above (skipped: not 1.8 V by their model name):

- sw_vddl_ok: 5 cap_mim_m3_1, 6 res_high_po
- sw_square_n: 1 cap_mim_m3_1, 14 res_high_po_0p69
- sw_amp_pw: 5 cap_mim_m3_1, 12 nfet_05v0_nvt, 82 nfet_g5v0d10v5, 109 pfet_g5v0d10v5, 92 res_high_po, 38 res_high_po_0p35
- sw_square_p: 1 cap_mim_m3_1, 12 res_high_po
- sw_amp_nw: 10 cap_mim_m3_1, 2 nfet_03v3_nvt, 112 res_high_po

Left out (not walked):

- xdut.xseq (sumwell_seq): the sequencer: its kit cells sit on VDDL and VSS alone (1.4 V)

## Overall

Largest difference across any two terminals of any of the 394 1.8 V devices: **2.0445 V** (xdut.xnw.xamp.xmf1, sw_amp_nw, d 2.0445 V to b +0.0000 V, case 4 (reverse hold), 0.3917 us) against 1.95 V: **exceeded**.

Devices above 1.95 V (29; devices of one block on the same nodes share a row):

| devices | block | terminals (d g s b) | pair | largest difference | case | instant |
|---|---|---|---|---|---|---|
| xdut.xnw.xamp.xmf1 | sw_amp_nw | d=fa g=sense s=ft b=vss | d 2.0445 V to b +0.0000 V | 2.0445 V | 4 (reverse hold) | 0.3917 us |
| xdut.xls_rel.x10, xdut.xls_rel.x17, xdut.xls_rel.x18, xdut.xls_rel.x8 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | d=a_714_47# g=a s=vgnd b=vgnd | d 1.8900 V to g -0.1397 V | 2.0297 V | 1 (events) | 4.5250 us |
| xdut.xnw.xamp.xmirn | sw_amp_nw | d=relb g=rel s=vss b=vss | g 1.9404 V to d -0.0599 V | 2.0003 V | 1 (events) | 6.6003 us |
| xdut.xnw.xamp.xmirp | sw_amp_nw | d=relb g=rel s=vdda b=vdda | g 1.9404 V to d -0.0599 V | 2.0003 V | 1 (events) | 6.6003 us |
| xdut.xpw.xsq.x66 | sw_square_n | d=iout g=s1 s=vdda b=vdda | s/b 1.8598 V to d -0.1097 V | 1.9694 V | 2 (VDDA first) | 0.2952 us |
| xdut.xnw.xamp.xmpdn | sw_amp_nw | d=pdh g=cgn s=vss b=vss | d 1.9688 V to s/b +0.0000 V | 1.9688 V | 2 (VDDA first) | 1.1823 us |
| xdut.xnw.xamp.xmpdp | sw_amp_nw | d=pdh g=cgn s=vdda b=vdda | d 1.9688 V to g +0.0000 V | 1.9688 V | 2 (VDDA first) | 1.1823 us |
| xdut.xnw.xamp.xmsga | sw_amp_nw | d=g2a g=pdh s=d2 b=vss | g 1.9688 V to b +0.0000 V | 1.9688 V | 2 (VDDA first) | 1.1823 us |
| xdut.xnw.xamp.xmsgb | sw_amp_nw | d=g2b g=pdh s=nbb b=vss | g 1.9688 V to b +0.0000 V | 1.9688 V | 2 (VDDA first) | 1.1823 us |
| xdut.xnw.xamp.xmsgc | sw_amp_nw | d=g2c g=pdh s=vfr b=vss | g 1.9688 V to b +0.0000 V | 1.9688 V | 2 (VDDA first) | 1.1823 us |
| xdut.xnw.xamp.xmcr | sw_amp_nw | d=cgn g=relb s=vss b=vss | g 1.9647 V to s/b +0.0000 V | 1.9647 V | 4 (reverse hold) | 0.5266 us |
| xdut.xnw.xamp.xmr1 | sw_amp_nw | d=ra g=sd s=rt b=vss | d 1.9621 V to b +0.0000 V | 1.9621 V | 4 (reverse hold) | 0.4088 us |
| xdut.xbias.xm6 | sw_bias | d=pg g=ibias s=vss b=vss | d 1.9620 V to s/b +0.0000 V | 1.9620 V | 2 (VDDA first) | 1.0630 us |
| xdut.xnw.xamp.xmr2 | sw_amp_nw | d=rb g=vreff s=rt b=vss | d 1.9610 V to b +0.0000 V | 1.9610 V | 4 (reverse hold) | 0.4032 us |
| xdut.xnw.xamp.xmf2 | sw_amp_nw | d=fb g=vreff s=ft b=vss | d 1.9580 V to b +0.0000 V | 1.9580 V | 2 (VDDA first) | 1.1979 us |
| xdut.xnw.xamp.xmfpa2 | sw_amp_nw | d=g2b g=fa s=vdda b=vdda | g 1.9571 V to d +0.0018 V | 1.9553 V | 2 (VDDA first) | 0.5722 us |
| xdut.xpw.xsense.xs1, xdut.xpw.xsense.xs2, xdut.xpw.xsense.xs3, xdut.xpw.xsense.xs4 and 5 more | sw_sense_n | d=vsn g=bias s=vdda b=vdda | s/b 1.8900 V to d -0.0614 V | 1.9514 V | 4 (reverse hold) | 0.3260 us |
| xdut.xnw.xamp.xmok | sw_amp_nw | d=cgr g=ng s=cgu b=vdda | b 1.8900 V to d -0.0606 V | 1.9506 V | 4 (reverse hold) | 0.5269 us |

Devices within 50 mV of the limit (59): xdut.xnw.xamp.xmcgu 1.9499 V; xdut.xls_bias.x20 1.9498 V; xdut.xls_bias.x4 1.9498 V; xdut.xok.xman1 1.9443 V; xdut.xbias.xp1 1.9431 V; xdut.xok.xmain 1.9404 V; xdut.xbias.xin 1.9349 V; xdut.xbias.xip 1.9349 V; xdut.xls_bias.x14 1.9348 V; xdut.xls_bias.x16 1.9348 V; xdut.xls_bias.x5 1.9348 V; xdut.xls_bias.x6 1.9348 V; xdut.xls_rel.x0 1.9307 V; xdut.xls_rel.x1 1.9307 V; xdut.xls_rel.x11 1.9307 V; xdut.xls_rel.x13 1.9307 V; xdut.xls_rel.x15 1.9307 V; xdut.xls_rel.x2 1.9307 V; xdut.xls_rel.x3 1.9307 V; xdut.xls_rel.x7 1.9307 V; ...
