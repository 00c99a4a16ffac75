# p-well amplifier: phase margin at the forward edge into 1 kOhm + 5 pF

**Failure.** Design deck `benches/design/pw_loop.sp` (loop broken between OUT and SENSE as in
benches/loop.sp, p-well only, 1 kOhm + 50 pF and 1 kOhm + 5 pF), tt, 27 C (`signoff sim
benches/design/amp_pw.toml pw_loop --corner tt`): with the cell of this round (forward pair W = 80 um,
20 uA tail, 5 uA offset source, 1 kOhm degeneration) the forward edge has 41.2 deg into 5 pF (100.6 deg
into 50 pF; mid-range 67.4 / 87.3 deg). The round-3 cell (W = 40 um, 10 uA, 8 kOhm) had 74.7 deg there.

**Cause.** The steeper forward limiter (the bound moves about 20 x 0.19 mA/V against VPW, about four
times the round-3 cell's) puts the limiter loop's crossover near the pole of the limit-mirror diode LD
(1/gm of XMLD against the 1.5 pF of XMLIM's gates) once the load pole moves up with 5 pF. Scratch
copies of the cell in the same deck: degeneration 2 / 4 kOhm gives 44.3 / 49.8 deg (but the edge at
ss_cold falls to 0.3767 V with 4 kOhm, pw_edge); a capacitor from LD to VDDA makes it worse (28 deg at
1 pF); a Miller capacitor from OUT to LD gives 62 deg at 1.25 pF but feeds dVPW/dt into LD and halves
the release slew (about 1.3 V/us by hand: 100 uA / (50 pF + 20 x 1.25 pF)).

**Not fixed.** The edge accuracy (pw_edge: 0.3825 to 0.3905 V) was kept; the light-load margin needs
the LD pole moved up (a smaller limit mirror with a lower triode drop, or a cascoded mirror) or a
compensation that does not load LD during slewing.

**Later.** With the load mirror at the driver's density (W/L 20, doc/notes/amp-pw-systematic-offset.md)
and the preset replica taken out, `signoff sim signoff/sumwell.toml loop --schematic` gives pm5_pwell
45.2 / 43.9 / 43.9 deg (tt / ss_cold / ff_hot) into 5 pF and pm_pwell 69.7 / 67.7 / 68.6 deg into 50 pF,
against 40.5 / 39.5 / 39.0 and 65.0 / 61.7 / 64.3 deg before. Still missed into 5 pF; the LD pole is
unchanged.

**On the drawn cell.** With sw_amp_pw simulated as its extraction (layout of
doc/notes/amp-pw-layout-sense-coupling.md; `signoff sim signoff/sumwell.toml loop --corner tt,ff_hot`
and `make crossings` for ss_cold): pm5_pwell 52.6 / 52.1 / 50.3 deg (tt / ss_cold / ff_hot), met;
the schematic's figures above stay as they were. Which of the drawn cell's parasitics moved it
was not isolated. At the
crossing ss_cold_rclow (ss transistors with low res and cap) it is 47.8 deg (runs/crossings.md).

**At the crossing.** The limit mirror at L = 0.5 um (x25 drawn) moves the LD pole up and, with
XCC and XCF changed for the wake at ff_hot_rchigh, meets pm5_pwell there; not kept, for the forward
edge at ff_hot (doc/notes/amp-pw-crossings.md).
