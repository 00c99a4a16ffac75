Design review: cases and how the design answers them
=====================================================

The plan (the architecture that came with the specification) was reviewed before design work,
by reading it against the requirements and the kit's model files (R1 to R12); a second
reading of the plan found four more cases (S1 to S4). The first whole-circuit landing was then
read as at a design review (L1 to L12), and the plan revised after it was read once more (V1 to
V5); building the model and its Monte Carlo found two more (M1, M2), and a reset of released
wells one more (U1, whose figures are from the CI run that its row names), the ring's kit cells
taken as drawn one more (U2), and the pin tables two more (U3, U4). Each row names the failing case, its severity, the fix as built in this landing (or the
reason for none) and the run or test that covers it, with the figure that run gave. Unless a row
says otherwise, figures are from the ``signoff run signoff/sumwell.toml`` of this landing as
``.ci/run`` ran it on a fresh clone (the CI run of commit 3ae8e7a on 2026-12-23), given as tt / ss_cold / ff_hot. In that run the
drawn cells sw_net_pw, sw_square_n and sw_amp_pw are simulated as their extraction and the rest
as the schematic with junction areas and estimated wire loads; the rows model_pwell and mc_stretch are the model's.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - id
     - failing case
     - severity
     - fix as built
     - covered by (figure)
   * - R1
     - Mismatch: small sensor units and a 40 um2 op-amp pair give about 83 mV at 3 sigma
     - serious
     - Sensors of 24 identical units W = 4 um, L = 0.15 um, each its own instance; amplifier input pairs 180 um2 (p-well) and 150 um2 (n-well) a device, the p-well pair drawn as a 2 x 2 common centroid with dummies (layout/sw_amp_pw.py).
     - match rows, 30 seeds at tt: 3 sigma 80.2 mV (p-well) and 68.8 mV (n-well) against 60: missed, listed. The sensors give about 7 and 9 mV of sigma at the wells, the amplifiers about 5 and 7 mV; the squarers' output-offset spread is the rest.
   * - R2
     - Limiter outside the loop: a railed second stage fights a shunt limiter above 0.4 V
     - serious
     - Window limiter in the loop: each edge bounds the output stage's current on one side, compared against a VDDL divider (11/40, 29/40), so the amplifier holds OUT at the edge.
     - power 1.471 mW at tt (met); pwell_fbb 0.383 / 0.340 / 0.384 V (met).
   * - R3
     - The difference network loads the sensor: 15 to 17 mV at the output
     - serious
     - R1 + RF = 1.33 MOhm (p-well) and 1.23 MOhm (n-well), at most 1 % of the 45 uA (nMOS) and 39 uA (pMOS) sensors; the fit takes its Vt definition with that load attached.
     - eq_nwell 14.6 / 19.0 / 15.2 mV (met); eq_pwell 18.3 / 164.7 / 19.1 mV (ss_cold missed on the squarer, R4).
   * - R4
     - A voltage-input squarer's A2 moves 1.24x to 1.9x with temperature and the resistor corner
     - serious
     - Current-mode translinear squarer: A2 = K*RF*RN/(2*k*VDDL*RX^2), res_high_po units of one size and VDDL only (model/squarer.py); sw_square_n drawn with its quad and copies mirror-symmetric and RN and the divider in one interdigitated array.
     - signoff/sw_square_n.toml (the drawn squarer alone, sq_term_pwell): 5.9 / 82.9 / 65.6 % against 10 %: a pedestal residue at ss_cold and ff_hot (doc/notes/squarer-n-term-alone-pedestal-residue.md), which also sets eq_pwell at ss_cold: open, listed.
   * - R5
     - Squarer input range too narrow for the equation's range
     - moderate
     - The fit gives A1 = 5.57 and 5.09, so the equation is in range for x from -0.080 to +0.087 V and y from -0.034 to +0.089 V; the squarers take -0.2 to +0.23 V and limit beyond without folding back.
     - eq rows (references swept on a 5 mV grid over +-0.45 V at every corner).
   * - R6
     - VDDL up with VDDA off leaves the clamps dead: 0.7 V of forward bias
     - serious
     - Clamps on by default: native nMOS from VDDL to VNW (gate pulled to VDDL) beside the pMOS clamp, native p-well clamps to VSS with their gate pulled to VDDL; released only by REL together with VDDA-good and VDDL-good; the n-well amplifier's VNW-side devices sit in the switched well NWX.
     - range case 1 (VDDL first with VDDA absent): pwell_fbb 0.383 / 0.340 / 0.384 V (met); nwell_fbb 0.930 / 0.928 / 0.962 V against 1.0 V, missed on the wake dip at the pin (L10, listed).
   * - R7
     - VTP0 on ground: a VDDL droop reads as a Vt shift
     - serious
     - VTP0 is a bench source on VDDL; sensor source, network return and VTP0 share the one VDDL node (cells/sw_channel_nw.spice).
     - eq_nwell 14.6 / 19.0 / 15.2 mV (met).
   * - R8
     - lpflow_lsbuf_lh_isowell_4 pulls down to a net with no ground
     - serious
     - The top uses sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 for BIAS_EN and REL.
     - wake bench at tt: BIAS_EN, REL at 0 V / 1.80 V, REL_N at -0.80 V / 1.80 V (low / high).
   * - R9
     - Wake arithmetic: 2.1 to 2.8 us with a slow pair and 60 degree ringing
     - moderate
     - Amplifiers with crossover near 1 MHz and phase margins of 60 to 80 degrees; the p-well's G2 preset on its load diodes and its forward bound of 300 uA (about 4 V/us); N_BIAS = 8 cycles (0.32 us) for the bias lines.
     - wake rows (slowest of three cases): p-well 1.47 / 1.77 / 1.98 us, n-well 1.27 / 1.34 / 1.27 us (met).
   * - R10
     - Spread ratio near 0.67: the n-well can reverse-bias only 0.15 V
     - open risk
     - Measured at every supply corner on a converged time step (L9).
     - spread 0.6592 / 0.6573 / 0.6603 (met); the stretch row's 0.4 lies beyond the output ranges' own bound, edge_ratio 0.4376 (runs/spread_edges.md, doc/notes/spread-stretch-range-bound.md).
   * - R11
     - A 1.8 V mirror leg from VDDA into VNEG sees 2.1 to 2.7 V
     - moderate
     - Every leg that spans VDDA..VNEG is g5v0d10v5 (sw_amp_pw, sw_lvl_neg); sw_bias's legs end at VSS; sw_vddl_ok's NAND with OK on top and edge-rate capacitors; sw_amp_nw's first-stage TAIL preset while the bias is off (XMTP), so that the bias-on step does not lift the input pair's gates.
     - nwx_max 1.800 / 1.710 / 1.889 V (at most 1.95, met). ``make r11`` (runs/r11.md, every 1.8 V device of the whole circuit over the range cases at ff_hot, tree of commit c1f050c): 2.044 V against 1.95 V, 29 devices above (sw_amp_nw's forward-edge pair, REL inverter and clamp-switch gates, the kit level shifter's input in a VDDL outage, sw_square_n's IOUT, sw_bias's PG); the input pair's 2.501 V mended to 1.726 V: open, listed (r11-nodes; doc/notes/r11-whole-circuit-ff-hot.md).
   * - R12
     - Model validity for forward body bias only to 0.3 V (nfet) and 0.1 V (pfet)
     - noted
     - No fix: the specification's range. The datasheet marks figures beyond the stated validity, and the model bench says in its log where the transistors' well lies beyond it.
     - doc/datasheet.md ("Forward body bias beyond the kit's stated model validity"); benches/model.py notes.
   * - S1
     - The n-well law is never tested inside its range: a dead n-well squarer passes
     - serious
     - The eq bench sweeps both references on a 5 mV grid over +-0.45 V at every corner, so the law is judged inside each range and near both edges.
     - eq_nwell 14.6 / 19.0 / 15.2 mV (met).
   * - S2
     - REL releases the clamps while VDDA is only partly up
     - serious
     - Each amplifier's clamp waits for its own VDDA detector as well as REL: a comparator that runs from VDDL alone and says "not good" below VDDA = 1.59 V and whenever VDDA is absent.
     - range case 3 (VDDA slow over 3 us with EN high): pwell_fbb and nwell_fbb as in R6.
   * - S3
     - The phase-margin bench does not measure the limiter loop
     - serious
     - benches/loop.sp breaks each loop between OUT and SENSE, at a mid-range shift and with each limiter engaged, into 1 kOhm + 50 pF and again into 1 kOhm + 5 pF; the rows take the least margin.
     - pm_pwell 65.7 / 62.5 / 65.2 deg, pm_nwell 76.2 / 81.2 / 70.9 deg (met); into 5 pF pm5_nwell 62.7 / 69.7 / 52.1 deg (met), pm5_pwell 53.1 / 52.6 / 50.8 deg (missed, listed).
   * - S4
     - The forward limiter's static error leaves no room for overshoot below 0.4 V
     - serious
     - The edges are set 15 mV inside the range and compared against VDDL dividers; the p-well amplifier's offset at 0.8 / 0.6 / 2.1 mV at its output (signoff/sw_amp_pw.toml, amp_pw_offset, extracted).
     - wake_mm rows (30 seeds at tt): highest VPW 0.385 V (met), lowest VNW 0.957 V against 1.0 V (missed on the n-well's wake dip, listed).
   * - L1
     - sw_amp_nw's switched well NWX floats (1.16 V at ss_cold, 2.19 V at ff_hot)
     - serious
     - NWX selected by a comparator of VDDA against VDDL with about 30 mV of hysteresis, supplied from NWX, with a cross-coupled start-up pair; switch drivers skewed so that the well is never left floating at a change-over (doc/notes/amp-nw-well-selector.md).
     - nwx_track 38.6 / 43.0 / 31.8 mV (at most 50, met); nwx_max 1.800 / 1.710 / 1.889 V (met).
   * - L2
     - sw_amp_pw's reverse divider uncompensated: -0.600 V at 1.5 us after release at ff_hot, creeping back
     - serious
     - Reverse divider of 32 kOhm units with its capacitors rescaled and its tap trimmed (doc/notes/amp-pw-reverse-divider-drift.md); a wake case into a reverse ask.
     - pwell_low -0.516 / -0.515 / -0.515 V (at least -0.55, met); wake's reverse case inside wake_pwell (met).
   * - L3
     - sw_amp_nw's reverse edge overshoots to 1.81 V at ff_hot
     - serious
     - The reverse edge stage's gate G2C rests on a replica floor near its driver's threshold (and is held there while clamped); its tail at 10 uA.
     - nwell_high 1.568 / 1.562 / 1.575 V (at most 1.6, met).
   * - L4
     - range's reverse rows did not measure a settled well
     - serious
     - range case 4: the reverse hold with steady supplies, the references 0.45 V beyond both reverse edges, held to 4.5 us; the rows take the mean of 4.3 to 4.5 us and the drift over the last 1 us.
     - pwell_rbb -0.516 / -0.509 / -0.515 V, nwell_rbb 1.562 / 1.561 / 1.562 V (met); drift 0.239 / 1.011 / 0.485 mV and 0.264 / 0.031 / 0.383 mV (at most 2, met).
   * - L5
     - The squarer takes its small term from a pedestal (J/(4*IN) 0.39 at the range edge): the match rows' miss
     - serious
     - Not in this landing: the rework (J/(4*IN) raised, long follower sources and folds: match 37.7 / 31.4 mV) woke 30 mV high with its slow bias and was taken out (doc/notes/squarer-rework-wake-tail.md); the last landing's squarers stand, sw_square_n drawn.
     - match rows as R1 (missed, listed); sq_term_pwell as R4.
   * - L6
     - sw_amp_nw's main stage starved at ss -40 C; wake at ss_cold never measured the main loop
     - serious
     - lvt pMOS input pair from VDDA (input common mode about 0.55 V at ss -40 C) on an nMOS mirror; presets of G2A and G2B while clamped; the wake bench's inside case (x = +50 mV inside the range) at every corner.
     - wake_nwell as R9 (met); nwell_rbb as L4 (met).
   * - L7
     - At release the p-well's sink comes on before the limit mirror lets go: VPW dives to -0.157 V
     - serious
     - G2 preset while clamped on the load diodes at the driver's density (the load mirror at W/L 20), with an nMOS half of the G2-D2 switch for ss -40 C; the forward bound at 300 uA fully steered.
     - wake_pwell as R9 (met).
   * - L8
     - eq sampled its references every 50 mV
     - serious
     - A 5 mV grid over +-0.45 V for both references at every corner.
     - eq rows as R3.
   * - L9
     - The ring decks capped the time step at 0.1 ns: every ring read 2.5 to 8 % slow
     - serious
     - Every ring deck at a 5 ps maximum step (spread, main, channel).
     - runs/ring_step.md (make ring-step): 5 ps against 2.5 ps moves the six frequencies by 0.0177 % at each supply corner; spread as R10.
   * - L10
     - sw_amp_nw's default-on clamp too weak for VDDL's 0.3 us ramp from 0 V
     - moderate
     - Native nMOS clamps (nfet_03v3_nvt, two of W/L 50/0.5) from VDDL to VNW, gate pulled up to VDDL and pulled down only by the release; the reverse driver held on its floor while clamped, so it no longer pulls VNW against the clamp while VDDL returns (doc/notes/amp-nw-reverse-edge-fights-clamp.md).
     - nwell_fbb 0.930 / 0.928 / 0.962 V against 1.0 V: missed on the own-shift wake dip at the pin (doc/notes/amp-nw-own-wake-dip.md), listed.
   * - L11
     - A fresh machine could run only make; unpinned requirements; named folders absent
     - moderate
     - Every make target makes build/venv from the pinned requirements.txt; tests/cases/ and runs/ hold what the README says; make prints each figure with its limit.
     - .ci/run on a fresh clone with an empty HOME (the CI run of commit 3ae8e7a on 2026-12-23).
   * - L12
     - Tests missed the worst-of picks; the decks' equation was a second copy of the fit's; a test re-implemented rebuilt
     - moderate
     - flow.py's slack, logic.py's counts, spread.py's arguments and its edge wells, settle.py's slowest case each tested with unequal values in both orders; benches/common/equation.spice held to model/target.py by a test; the committed generated files held by signoff's [[rebuilt]].
     - pytest (85 passed); rebuilt 4 of 4 items passed.
   * - V1
     - Narrow parallel sensor units read low on every die (mean shift)
     - serious
     - Sensor units W = 4 um (sigma(Vt) about 6.5 mV, under V1's 14 mV), 24 a sensor, each its own instance.
     - sense_n_shift -0.38 mV, sense_p_shift +0.40 mV (mean of 30 seeds at tt, within +-2 mV, met).
   * - V2
     - VDDL first with VDDA and VNEG absent: no enhancement clamp has gate drive
     - serious
     - Native nMOS clamps in both amplifiers (nfet_03v3_nvt), gates pulled up to VDDL by resistors and down only by the release; range cases with 35 pF of each well's 50 pF between the wells.
     - range case 1 as R6: pwell_fbb met; nwell_fbb missed on the wake dip (listed).
   * - V3
     - VDDL outage and return with VDDA up and RST_N high: nothing clamps
     - serious
     - sw_vddl_ok, a VDDL-good detector in the VDDA domain (1.44 to 2.95 us of valid VDDL before OK: design deck benches/design/vddl_ok.sp), gives RELQ = REL AND OK to both amplifiers; the n-well amplifier's VLB clamps at once when VDDL falls.
     - range case 1 (outage 4.4 to 5.2 us): the VDDL return no longer sets the most forward VNW (doc/notes/amp-nw-reverse-edge-fights-clamp.md); pwell_fbb met.
   * - V4
     - One VDDA-good detector cannot both select the switched well and release
     - medium
     - The switched well is selected by VDDA against VDDL (L1); VDDA-good is used for the release only.
     - nwx_track as L1 (met), with range case 3 (VDDA slow over 3 us).
   * - V5
     - CPU: 30 wake seeds at three corners would take most of CI
     - medium
     - Wake seeds at tt only (wake_mm); wake cases end at 3 us; the README lists each bench's runs and seconds.
     - CI wall time 1431 s on 8 cores (the CI run of commit 3ae8e7a on 2026-12-23).
   * - M1
     - The model's squarer as a square law with offsets misses the extracted p-well channel at ss_cold by 46 mV (found building the model)
     - serious
     - The model's squarer takes the circuit's own ranges: each input follower's (tanh) and the translinear loop's (square, then its tangent), fitted on the squarer's block run (doc/notes/model-squarer-law-ss-cold.md).
     - model_pwell 5.24 / 10.57 / 6.18 mV against 15 (met).
   * - M2
     - The sensor's 4 um units see about 0.6 of the ring devices' Vt shift (found by the Monte Carlo)
     - moderate
     - The pMOS sensor's units are now the ring's own pMOS size (U2), and its map from the ring's shift has a slope of 1.00; the nMOS sensor keeps its 4 um units (0.61 of the ring's nMOS shift), as P1 plans (doc/notes/mc-sensor-sees-part-of-ring-shift.md, doc/notes/spread-ring-drawn-junctions.md).
     - mc_stretch 1.697 on 40 dies (the CI run of commit 6dd76ba; stretch, missed); make mc (runs/mc.md, tree of commit 6b5ae3e): 1.687 on 200 dies (1.507 with the 4 um pMOS units and the plain ring cells), 2.394 with ideal wells clipped to the output ranges.
   * - U1
     - RST_N falling while the wells are released (READY high, ss_cold's own shift, VPW at its forward edge): RST_N clears BIAS_EN and REL at once, the bias lines lose their current in 2 ns while the p-well clamp closes 41 ns after REL, and VPW reaches 0.466 V at the pin
     - serious
     - sw_bias holds its lines' current 131 to 376 ns after BIAS_EN falls (weak pull-up into 0.45 pF on its enable inverter; the lines come on within 4 ns of before), so the amplifiers stay biased until the clamps hold; the sequencer is unchanged (doc/notes/seq-reset-bias-before-clamp.md).
     - range case 5 (reset while released): pwell_fbb 0.383 / 0.392 / 0.384 V, met (the CI run of commit 0a7e03f on 2026-12-24); 0.466 V at ss_cold without the hold (signoff sim of the range bench on the tree of commit ea27262 with case 5 added).
   * - U2
     - The ring's kit cells taken as the kit draws them (Magic's extraction of inv_1, nand2_1 and nor2_1 with their junctions and wiring; the benches had used the kit's plain netlists, which carry neither): the spread ratio is 0.681 at tt's supplies, 125 C, against 0.6666; the slow die's n-well sits 72 mV short of its forward edge, as the W = 4 um pMOS units see y = +71 mV where the ring's pMOS moves by +90 mV
     - serious
     - The ring of every bench is built of the drawn cells (make ring-cells, flow/ring_cells.py); sw_sense_p is the sensor of P1: 48 separate pfet_01v8_hvt 1.0/0.15 units, each on its own nfet_01v8 1/4 sink of 0.83 uA, averaged through equal 100 kOhm res_high_po legs, and model/fit.py takes the replica's unit current at which one unit reads the sensor (doc/notes/spread-ring-drawn-junctions.md).
     - spread 0.6484 / 0.6474 / 0.6492 at 125 C, met (the CI run of commit 6dd76ba on 2026-12-24); 0.681 before the sensor change (signoff sim of the spread bench at tt on the tree of commit 0c91d29 with the drawn ring).
   * - U3
     - RST_N high while the supplies come up or VDDL returns: the flops start in any state, some releasing unbiased wells
     - serious
     - Pin tables: RST_N held low until VDDA, VNEG, VDDL are valid; P3's fix pending
     - rtl/sumwell_seq.sv read
   * - U4
     - Pin tables gave VTP0 as VDDL - 0.62 V, 6.4 mV from the fit's 0.6264 V; A1p = 5.2 makes that 33 mV at VNW, against eq_nwell's 30 mV
     - serious
     - Pin tables: VDDL - 0.6264 V
     - model/fitted.json read
