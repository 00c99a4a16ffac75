Design review: cases and how the design answers them
=====================================================

The plan (the architecture that came with the specification) was reviewed before design work,
by reading it against the requirements and the kit's model files (R1 to R12); a second
reading of the plan found four more cases (S1 to S4). Each row names the failing case, its
severity, the fix as built in this landing (or the reason for none) and the run or test that
covers it, with the figure that run gave. Runs are ``signoff sim signoff/sumwell.toml BENCH
--corner C`` or the ``signoff run`` of this landing (the schematic, with junction areas and
estimated wire loads), as ``.ci/run`` ran it. Nothing here is from a model or an extracted
layout yet.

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
     - Sensors of 24 identical units W = 4 um, L = 0.15 um, each its own instance (sigma(VSN) 1.37 mV, sigma(VSP) 1.55 mV over 30 tt_mm seeds, averaging shift -0.28 mV and +0.35 mV); amplifier input pairs 180 um2 (p-well) and 150 um2 (n-well) a device.
     - match rows, 30 seeds at tt: 3 sigma 96.5 mV (p-well) and 97.3 mV (n-well) against 60: missed. The sensors give 7 mV and the amplifier 6.2 mV of sigma at VPW; the squarers' output-offset spread (about 26 nA sigma) is the rest: open, listed.
   * - R2
     - Limiter outside the loop: a railed second stage fights a shunt limiter above 0.4 V
     - serious
     - Window limiter in the loop: each edge bounds the output stage's current on one side, compared against a VDDL divider (11/40, 29/40), so the amplifier holds OUT at the edge.
     - eq rows at the edges (curves doc/img/transfer_*.png); power 1.21 mW at tt (met); range rows highest VPW 0.383 / 0.375 / 0.390 V (tt / ss_cold / ff_hot, met); lowest VNW referred to VDDL 0.707 / 0.758 / 0.520 V, missed while VDDL ramps with VDDA absent.
   * - R3
     - The difference network loads the sensor: 15 to 17 mV at the output
     - serious
     - R1 + RF = 1.33 MOhm (p-well) and 1.23 MOhm (n-well), at most 1 % of the 45 uA sensors; the fit takes its Vt definition with that load attached.
     - eq rows: p-well 20.6 / 116.7 / 18.9 mV (tt / ss_cold / ff_hot), n-well 15.5 / 19.7 / 16.0 mV (tt / ss_cold / ff_hot, met).
   * - R4
     - A voltage-input squarer's A2 moves 1.24x to 1.9x with temperature and the resistor corner
     - serious
     - Current-mode translinear squarer: A2 = K*RF*RN/(2*k*VDDL*RX^2), res_high_po units of one size and VDDL only (model/squarer.py).
     - doc/notes/squarer-term-visible.md: the p-well term within 10 % of A2*x^2 from x = -24 to +56 mV at tt; at ss_cold the n cell's term is 2 to 3 times too large (eq_pwell there: open, listed).
   * - R5
     - Squarer input range too narrow for the equation's range
     - moderate
     - The fit gives A1 = 5.57 and 5.09, so the equation is in range for x from -0.080 to +0.087 V and y from -0.034 to +0.089 V; the squarers take -0.2 to +0.23 V and limit beyond without folding back.
     - eq rows (references swept over +-0.45 V at every corner).
   * - R6
     - VDDL up with VDDA off leaves the clamps dead: 0.7 V of forward bias
     - serious
     - Clamps on by default (gates pulled by resistors), released only by REL together with a VDDA detector in each amplifier; the n-well amplifier's VNW-side devices sit in a well at max(VDDA, VDDL).
     - range rows (VDDL before VDDA, EN high during the VDDA ramp): highest VPW 0.383 / 0.375 / 0.390 V (tt / ss_cold / ff_hot, met); lowest VNW referred to VDDL 0.707 / 0.758 / 0.520 V, missed while VDDL ramps with VDDA absent.
   * - R7
     - VTP0 on ground: a VDDL droop reads as a Vt shift
     - serious
     - VTP0 is a bench source on VDDL; sensor source, network return and VTP0 share the one VDDL node (cells/sw_channel_nw.spice).
     - eq_nwell 15.5 / 19.7 / 16.0 mV (tt / ss_cold / ff_hot, met).
   * - R8
     - lpflow_lsbuf_lh_isowell_4 pulls down to a net with no ground
     - serious
     - The top uses sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 for BIAS_EN and REL.
     - wake bench at tt: BIAS_EN 0 V / 1.80 V, REL 0 V / 1.80 V, REL_N -0.80 V / 1.80 V (low / high).
   * - R9
     - Wake arithmetic: 2.1 to 2.8 us with a slow pair and 60 degree ringing
     - moderate
     - Amplifiers with crossover near 1 MHz and phase margins of 70 to 99 degrees; N_BIAS = 8 cycles (0.32 us) for the bias lines.
     - wake rows: p-well 2.09 / 1.99 / 1.72 us, n-well 1.66 / 1.23 / 1.61 us (tt / ss_cold / ff_hot): the p-well at tt missed.
   * - R10
     - Spread ratio near 0.67: the n-well can reverse-bias only 0.15 V
     - open risk
     - Measured at every supply corner; the study in doc/notes/spread-ratio-sensor-geometry.md finds the lever (sensor units as narrow as the logic's: 0.61 to 0.64 with the law itself).
     - spread row: 0.6712 / 0.6713 / 0.6706 (tt / ss_cold / ff_hot supplies, 125 C): open, listed.
   * - R11
     - A 1.8 V mirror leg from VDDA into VNEG sees 2.1 to 2.7 V
     - moderate
     - Every leg that spans VDDA..VNEG is g5v0d10v5 (sw_amp_pw, sw_lvl_neg); sw_bias's legs end at VSS.
     - Node voltages at ff_hot are not printed yet (listed).
   * - R12
     - Model validity for forward body bias only to 0.3 V (nfet) and 0.1 V (pfet)
     - noted
     - No fix: the specification's range. The datasheet, not written yet, marks figures beyond the stated validity.
     - datasheet (listed).
   * - S1
     - The n-well law is never tested inside its range: a dead n-well squarer passes
     - serious
     - The eq bench sweeps both references over +-0.45 V at every corner, so the law is judged inside each range and near both edges, and reports the worst point.
     - eq_nwell 15.5 / 19.7 / 16.0 mV (tt / ss_cold / ff_hot, met); a dead n-well squarer would miss it by up to 66 mV at y = +0.088 V.
   * - S2
     - REL releases the clamps while VDDA is only partly up
     - serious
     - Each amplifier's clamp waits for its own VDDA detector as well as REL: a comparator that runs from VDDL alone and says "not good" below VDDA = 1.59 V and whenever VDDA is absent.
     - range rows, EN high through the VDDA ramp: highest VPW 0.383 / 0.375 / 0.390 V (tt / ss_cold / ff_hot, met); lowest VNW referred to VDDL 0.707 / 0.758 / 0.520 V, missed while VDDL ramps with VDDA absent: open, listed.
   * - S3
     - The phase-margin bench does not measure the limiter loop
     - serious
     - benches/loop.sp breaks each loop between OUT and SENSE, where the network and the limiters part, with the load kept on OUT, at a mid-range shift and with each limiter engaged; the row takes the least margin.
     - pm rows: p-well 82.8 / 78.1 / 83.0 deg, n-well 73.4 / 76.5 / 69.8 deg (tt / ss_cold / ff_hot, met).
   * - S4
     - The forward limiter's static error leaves no room for overshoot below 0.4 V
     - serious
     - The edges are set 15 mV inside the range and compared against VDDL dividers; the static error aims at 8 mV.
     - Mismatch runs of the wake case are not built (listed); range rows highest VPW 0.383 / 0.375 / 0.390 V (tt / ss_cold / ff_hot, met); lowest VNW referred to VDDL 0.707 / 0.758 / 0.520 V, missed while VDDL ramps with VDDA absent.
