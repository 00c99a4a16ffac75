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
1.0/0.15 (the hd cells' pMOS), each diode-connected on its own nfet_01v8 2/8 sink of 0.83 uA, their
drain voltages averaged through equal 100 kOhm res_high_po legs into VSP. The legs carry the
network's draw (about 0.5 uA), so VSP reads about 1 mV above one unit at the mean current:
model/fit.py now takes the replica's unit current as the one at which one unit reads the sensor's
output at tt, 125 C (0.814 uA; the fit gives A1p = 5.195 and A2p = 8.671 /V, from 5.094 and 8.524,
and VTP0 0.7737 V, from 0.7781 V). The p-well channel, its drawn cells and sw_net_pw are unchanged.

With it, on the drawn ring (`signoff sim signoff/sumwell.toml spread --corner C`):

| corner (125 C) | VNW at ss (V) | ratio |
|---|---|---|
| tt | 1.0177 | 0.6484 |
| ss_cold | | 0.6474 |
| ff_hot | | 0.6492 |

The sensor's other figures (`signoff sim signoff/sumwell.toml match --corner tt`, 30 seeds):
sigma(VSP) 1.84 mV (1.55 mV with the 4 um units), sense_p_shift +0.48 mV (met; +0.58 before).
match_nwell reads 73.4 mV (60.5 before, pending either way): of its sigma the sensor gives 4.8 x
1.81 mV = 8.7 mV, and 19.5 mV is left when the sensor and the amplifier's offset are regressed out
of the 30 samples; the new devices take mismatch draws of their own and change the squarer's (as in
seq-reset-bias-before-clamp.md's hold).
