# p-well amplifier: light-load margin at ss_cold_rclow and the own wake at ff_hot_rchigh (open)

**Failures.** `make crossings` (runs/crossings.md, tree of b3ae960), sw_amp_pw simulated as its
extraction. At ss_cold_rclow (ss, -40 C, low supplies, low res and cap) pm5_pwell 48.2 deg against
50: the forward-edge point into 1 kOhm + 5 pF (ph_pw_fwd5; pm_pwell there 55.0 deg). At
ff_hot_rchigh (ff, 125 C, high supplies, high res and cap) wake_pwell 2.15 us against 2: the own
case (own 2.1517, inside 1.8516, reverse 1.9804 us). Repeated on this tree before any change:
`signoff sim benches/records.toml loop --corner ss_cold_rclow` pm5_pwell 48.226 deg, and
`signoff sim benches/records.toml wake --corner ff_hot_rchigh` own 2.1517 us, the same figures.

**Cause, light load.** As in doc/notes/amp-pw-light-load-phase-margin.md: at the forward edge the
limiter loop (SENSE, XMF1/XMF2, the diode LD, XMLIM, X, OUT) crosses near the pole of LD (1/gm of
XMLD against the gates of XMLIM). With low res the pair's degeneration XRFS is lower and the
limiter's gain higher, so the crossing moves up towards that pole.

**Cause, own wake.** The design deck pw_wake (the p-well channel alone, REL at 0.52 us;
`signoff sim benches/design/amp_pw_cross.toml pw_wake --corner ff_hot_rchigh`, on main's cell)
gives settle_us 1.7284 us from REL (the whole bench's own case is this plus about 0.42 us), the
well dipping to pw_min_v -0.3926 V on its way to -0.2509 V. Its record (pw_wake.csv) shows why:
from 0.8 to 1.1 us SM rises from 0.416 to 0.450 V while VPW falls from -0.237 to -0.344 V, which
the network alone would move the other way (SM follows VPW by R1/(R1 + RF)); the one other current
into SM is the squarer's output (sw_square_n, near zero output at this corner's x = -40 mV), still
waking. SM - SP reaches +29 mV at 1.0 us, the loop drives the well to -0.39 V and then returns to
its final value with the loop's own time constant (about 0.35 us from 1.4 to 2.25 us). The
amplifier's part is how fast its loop follows and recovers: at high res and cap its crossover is
lowest (gbw_pw_mid_hz 6.2e5 against 1.03e6 at ss_cold_rclow). The reverse divider is not in
this case (DS stays 0.12 to 0.43 V).

**Attempts, light load** (`signoff sim benches/records.toml loop --corner ss_cold_rclow`, each a
copy of the tree with one variant, drawn and extracted; forward edge from
`signoff sim benches/design/amp_pw_cross.toml pw_edge --corner C`, main: 0.38294 / 0.38195 /
0.38362 V at tt / ss_cold / ff_hot; the architecture asks 0.385 V +-8 mV):

| variant | pm5_pwell | pm_pwell | forward edge |
|---|---|---|---|
| main | 48.23 | 55.01 | 0.3820 (ss_cold) |
| 1. XMLD, XMLIM1..4 at L = 0.5 um (x20) | 65.59 | 53.69 | 0.37166 / 0.36937 / 0.37383 |
| 2. XRFS1/2 2 kOhm (l = 6 um) | 49.14 | 55.40 | - |
| 3. XMLD, XMLIM1..4 at L = 0.7 um (x20) | 58.94 | 54.41 | 0.37241 (ss_cold) |
| 1 trimmed: L = 0.5 um, XMLIM1..5 (x25 drawn) | 54.73 | 55.73 | 0.38554 (ss_cold) |

Variant 1 at tt / ss_cold / ff_hot: pm_pwell 67.69 / 60.71 / 66.65, pm5_pwell 69.43 / 69.71 /
66.34 deg. The shorter mirror moves the LD pole up (half the gate area, twice the W/L of the
diode), but the forward edge fell 12 mV, out of the architecture's band: the limit now reaches
the sink with SENSE below VREFF, so the mirror gives less than its drawn x20 (its output X sits
near VDDA, its diode about 1 V below; not examined further). A fifth unit (x25
drawn) brings the edge back (0.38554 V at ss_cold) and keeps 54.7 deg.

**Attempts, own wake** (pw_wake at ff_hot_rchigh, settle_us from REL; under about 1.58 us is
needed for the whole bench's 2 us; pm from the loop bench at ss_cold_rclow, where the opposite
res corner takes the margin):

| variant | settle_us | pw_min_v | pm_pwell | pm5_pwell |
|---|---|---|---|---|
| main | 1.7284 | -0.3926 | 55.01 | 48.23 |
| 1. XCF 5 x 5 um | - | - | - | - |
| 2a. XCC 39 x 39 um | 1.6214 | -0.4048 | 52.18 | 46.97 |
| 2b. XCC 35 x 35 um | 1.5245 | -0.4168 | 49.54 | 45.54 |
| 3a. XCC 37 x 37 um, limit mirror as trimmed above | 1.5511 | -0.4125 | 51.53 | 52.76 |
| 3b. XCC 35 x 35, XCF 8 x 8 um, limit mirror as trimmed | 1.5870 | -0.4016 | 57.57 | 52.01 |
| 3c. XCC 32 x 32, XCF 8 x 8 um, limit mirror as trimmed | 1.5200 | -0.4098 | 56.21 | 50.81 |
| 3d. XCC 30 x 30, XCF 9 x 9 um, limit mirror as trimmed | 1.5978 | -0.3964 | 62.38 | 49.99 |

Variant 1's drawing lost its match (the sim ran on unnamed nets) and was not measured. A smaller
Miller capacitor lets the loop follow the disturbance faster (a deeper dip, a shorter tail) but
costs margin at low res; a larger XCF (the lead across RF) buys it back at low res and slows the
wake at high res, where RF x CF is longest. 3c is the best of both.

**Best: 3c**, not kept in the product: XMLD and XMLIM1..5 at L = 0.5 um (XMLIM5 new, the drawn
row 12 + LD + 13 stripes), XCC 32 x 32 um (about 2.1 pF), XCF 8 x 8 um, drawn and extracted on a
branch of its own (commit b006725 of that branch; cells/sw_amp_pw.spice and layout/sw_amp_pw.py on
main stay as they were).

**Result of 3c**, on the drawn cell's extraction:

- crossings: `signoff sim benches/records.toml loop --corner ss_cold_rclow`: pm5_pwell 50.81 deg,
  pm_pwell 56.21 deg, met; `... wake --corner ff_hot_rchigh`: wake_pwell 1.943 us (own 1.943,
  inside 1.7269, reverse 1.9077 us), met.
- loop at tt / ss_cold / ff_hot: pm_pwell 65.77 / 65.50 / 62.00 deg, pm5_pwell 54.71 / 55.84 /
  50.37 deg (ff_hot's 50.37 against 50.3 on main: the thinnest margin).
- wake at tt / ss_cold / ff_hot: wake_pwell 1.2083 / 1.9533 / 1.8036 us (ss_cold's slowest is the
  reverse case, 1.9533 against 1.7669 on main: thin).
- range at tt / ss_cold / ff_hot (`signoff sim signoff/sumwell.toml range --corner C`): pwell_fbb
  0.3902 / 0.3401 / 0.3835 V, pwell_rbb -0.5157 / -0.5088 / -0.5150 V, pwell_low -0.5169 /
  -0.5152 / -0.5150 V, pwell_hold_drift 0.29 / 1.01 / 0.48 mV, all met; nwell_fbb missed as in
  signoff/pending (0.930 / 0.928 / 0.962 V, the n-well's, not moved).
- `signoff run signoff/sw_amp_pw.toml`: SIGNOFF PASS (DRC in both decks, LVS), amp_pw_offset
  0.92 / 0.52 / 2.28 mV at tt / ss_cold / ff_hot, area 90 835 um2.
- pw_edge (design deck, no row): forward edge 0.39023 / 0.38554 / 0.39636 V at tt / ss_cold /
  ff_hot against 0.38294 / 0.38195 / 0.38362 V on main. ff_hot is 3.6 mV above the
  architecture's 0.385 V + 8 mV, and 3.6 mV under the pwell_fbb limit in this deck (the range
  bench's ff_hot forward case gives 0.3835 V). x25 drawn overshoots the trim at tt and ff_hot;
  about x23 would centre the three corners. Not done here: the edge's spread over Monte Carlo
  (S4) was not rerun.

Not run on 3c: ring_step, spread, mc, the other crossings (ff_hot_lowv, eq at any crossing),
the whole `signoff run signoff/sumwell.toml`.

**Why not kept.** 3c meets both crossings, but its forward edge at ff_hot (0.3964 V in pw_edge)
leaves the architecture's 0.385 V +- 8 mV band, whose 3 sigma spread (S4) keeps the forward bias
under 0.4 V, and the edge's spread over the mismatch seeds was not rerun; the wake's slowest case
at ss_cold moves from 1.767 to 1.953 us against 2 us. The open item stays in signoff/pending with
these attempts. Next: the limit mirror at about x23, which should centre the edge at the three
corners, then the same reruns and the 30 wake seeds (S4).
