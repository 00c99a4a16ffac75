# The spread ratio misses 0.6666 once the ring's kit cells carry their drawn junctions

**Seen.** benches/ring.spice instantiated the kit's plain netlists of inv_1, nand2_1 and nor2_1,
which carry no junction areas and no wiring inside the cell; only the transmission gates had
junctions. With the cells as the kit draws them (make ring-cells: flow/ring_cells.py has Magic
extract the kit's own layouts, with their ad, as, pd and ps and every coupling capacitance, into
build/ring/kit_cells_drawn.spice, which ring.spice now uses), `signoff sim signoff/sumwell.toml
spread --corner tt` on the tree before the sensor change gives:

| | ss | tt | ff | (ff - ss)/tt |
|---|---|---|---|---|
| wells at the rails (MHz) | 182.90 | 237.56 | 288.08 | 0.4427 |
| wells on sumwell (MHz) | 203.42 | 237.32 | 274.98 | 0.3015 |
| VPW / VNW on sumwell (V) | 0.177 / 1.087 | -0.002 / 1.404 | -0.244 / 1.558 | |

ratio 0.681 against 0.6666 (0.6666 needs ff - ss at most 70.0 MHz here, not 71.6).

**Probed.** The fast die's n-well already sits at its reverse edge (1.558 V; VDDL + 0.15 V is the
range). The slow die's n-well sits 72 mV short of its forward edge (1.015 V, 29/40 of VDDL): the
W = 4 um pMOS units see y = +71 mV at ss, 125 C, where the ring's 1.0 um pfet_01v8_hvt moves
by about +90 mV. The ring alone with its wells held (`signoff sim benches/design/spread.toml
ring_wells --corner ss_cold --at temp=125`, ss transistors at 125 C): 203.41 MHz at sumwell's
wells, 206.87 MHz with the n-well at 1.015 V. So the slow side is where the ratio is lost, and
the n-well is its lever: the p-well moved from 0.177 to 0.25 V gives 206.43 MHz, but the
p-well's law already holds it where its sensor puts it.

**Cause.** Two parts. (1) The pMOS sensor's wide units see only part of the logic pMOS's
corner shift (the mechanism of mc-sensor-sees-part-of-ring-shift.md and
spread-ratio-sensor-geometry.md). (2) The drawn cells' drains sit on the wells: forward bias
raises their junction capacitance on the slow die, reverse bias lowers it on the fast die, which
takes back part of the correction. With the plain netlists the ratio was 0.657 to 0.660, 1 %
under the row; with the junctions it is 0.681 to 0.687 (0.681 at tt's supplies, above).

**Fix.** The sensor of design review P1: sw_sense_p is now 48 pfet_01v8_hvt units of W/L
1.0/0.15 (the hd cells' pMOS), each diode-connected on its own nfet_01v8 1/4 sink of 0.83 uA, their
drain voltages averaged through equal 100 kOhm res_high_po legs into VSP. The legs carry the
network's draw (about 0.5 uA), so VSP reads about 1 mV above one unit at the mean current:
model/fit.py now takes the replica's unit current as the one at which one unit reads the sensor's
output at tt, 125 C (0.815 uA; the fit gives A1p = 5.195 and A2p = 8.671 /V, from 5.094 and 8.524,
and |Vtp0| 0.6264 V, from 0.6219 V). The p-well channel, its drawn cells and sw_net_pw are
unchanged.

With it, on the drawn ring (`make spread-edges`, runs/spread_edges.md, tree of commit 6b5ae3e:
the spread row's own six frequencies at each supply corner, 125 C):

| corner (125 C) | VNW at ss (V) | ratio |
|---|---|---|
| tt | 1.0178 | 0.6484 |
| ss_cold | | 0.6474 |
| ff_hot | | 0.6492 |

The slow die's n-well now sits at its forward edge. The output ranges' own bound (wells at the
edges, same record) is 0.4738 with the drawn cells.

**Two things met on the way.**

- The sink mirror's gates are the bias line's load at enable. With sinks of W/L 2/8 (960 um2 of
  gate for the 60 devices, about 8 pF on the 10 uA line) the n-well's wake took 1.545 / 1.620 /
  1.556 us at tt / ss_cold / ff_hot (`signoff sim signoff/sumwell.toml wake --corner C`, the
  inside case), against 1.27 to 1.35 us before. With 1/4 units (240 um2) it takes 1.278 / 1.367 /
  1.271 us. The 1/4 sinks read 0.5 mV more at ss_cold against the replica (drain voltage), which
  eq_nwell takes.
- At W = 1 um, L = 0.15 um four of the kit's pfet_01v8_hvt bins meet (phighvt_model.32 and .40
  at W = 1 um, and the bins below L = 0.15 um). The sensor's units and the ring's cells write
  w=1 l=0.15 and land in one bin; the benches' replica wrote w={wup} l={lup} and landed in
  another, 4 mV of Vt apart at ff, 125 C (`signoff sim benches/design/sense.toml sense_p --corner
  ff_hot`: VSP less the replica -4.59 mV with the expression, -0.61 mV written out). The replicas
  now write the unit's W and L out (tests/test_target.py holds them to model/fitted.json).

Against its replica the sensor now reads -0.8 mV (ff_hot) to +3.0 mV (ss_cold) and +1.3 mV at tt
(`signoff sim benches/design/sense.toml sense_p --corner C`), from the legs' drop (a ratio of
res_high_po, times |Vtp|) and the sinks' drain voltage. eq_nwell: 14.5 / 15.2 / 17.4 mV at tt /
ss_cold / ff_hot in the CI run of commit 6dd76ba (14.6 / 19.0 / 15.2 mV before).

**What the drawn ring moves elsewhere** (the CI run of commit 6dd76ba against that of 0a7e03f; each
checked on a scratch tree with the ring's plain netlists or the old sensor, not kept):

- eq_pwell at ff_hot is 21.7 mV (19.1 mV before; 19.1 mV again with the plain netlists): the
  cells' drain junctions load the wells at 125 C. eq_nwell at ff_hot is 17.4 mV with the drawn
  ring and 15.0 mV with the plain netlists.
- nwell_fbb at ss_cold is 0.917 V, in range case 5 (reset while released), 62 ns after RST_N
  (0.931 V before). The drawn ring with the old 4 um sensor gives 0.9175 V too, so it comes with
  the ring's cells, not the sensor. The row was missed and pending before and stays so.
- The ring runs at 238.3 MHz at tt, 27 C on sumwell's wells (channel bench), 290.8 MHz with the
  plain netlists.

The sensor's mismatch (`signoff sim signoff/sumwell.toml match --corner tt`, 30 seeds): sigma(VSP)
1.92 mV (1.55 mV with the 4 um units), sense_p_shift +0.50 mV (met; +0.58 before). match_nwell
reads 74.7 mV (60.5 before; pending either way): regressed over the 30 samples, the sensor gives
4.7 x 1.92 = 9.0 mV of VNW's sigma and 19.7 mV is left beside the sensor and the amplifier's
offset. The new devices take mismatch draws of their own and change those of the devices after
them, the squarer's among them (as for sw_bias's hold in seq-reset-bias-before-clamp.md).

The planted fault of the pMOS sensor (a copy with half its units) now moves VSP by only 2.4 mV at
tt, as each unit keeps its own sink and only the legs' drop doubles (the sense_p design deck at tt on
a scratch copy with 24 units, not kept): about 12 mV at VNW, inside eq_nwell's 30 mV. It is planted
again as the slip that the new circuit can make and eq_nwell does catch: half the sink mirror's
diode units, which doubles every unit's current (tests/faults/sensor_p_half_diode.patch).
