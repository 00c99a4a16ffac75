# sumwell datasheet

**Direct adaptive body-bias generator for SKY130.** This sheet is generated: `make datasheet
RUN=build/signoff` (doc/datasheet.py) writes it from this fixed text (doc/datasheet.in.md) and
the figures of one run of every configuration in signoff/, here the {{run}}. Every figure below
names its run; a figure with no run behind it is not given.

Each figure is marked with its source:

- **extracted**: the circuit that makes the figure holds the drawn p-well core ({{drawn}}) as
  its extraction (capacitance only); every other block is schematic, with junction areas and
  estimated wire loads. In the drawn cells' own table: the block alone, on its extraction.
- **schematic**: the figure is made by schematic blocks only: the n-well channel (sw_sense_p,
  sw_square_p, sw_net_nw, sw_amp_nw), with junction areas and estimated wire loads. Its deck
  holds the extracted p-well core too, which does not make that figure.
- **model**: the behavioural model (the rows model_pwell and mc_stretch).
- **RTL, netlist**: the sequencer's RTL and its synthesised netlist in Icarus.
- **routed**: the sequencer through the kit's stock OpenROAD flow.

Status: **met**, **missed** (with **pending** where signoff/pending holds the row, its best
figure, cause and attempts), **not measured**, and **stretch** for the stretch rows, which gate
nothing. Verdicts of this run:

{{verdicts}}

## What it is

sumwell senses the actual nMOS and pMOS threshold voltages of a die with diode-connected sensor
arrays beside a logic cluster built in deep n-well, and drives the cluster's p-well (VPW) and
n-well (VNW) with the quadratic body-effect law, so that slow dies are forward-biased and fast
dies reverse-biased toward typical. The square term is made by a current-mode translinear
squarer, and each well has a two-stage Miller summing amplifier with res_high_po feedback and a
window limiter inside its loop. No ADC, DAC or lookup table sits in the loop, and nothing is
trimmed. One instance serves one compute-tile cluster. A sequencer (SystemVerilog, on VDDL)
enables the bias, releases the wells' clamps and raises READY when both wells have settled.

## Block diagram

    CLK RST_N EN (VDDL) --> sumwell_seq --> lsbuf_lh_isowell_tap_4 x2 --> BIAS_EN, REL (VDDA)
    REL + VDDL --> sw_vddl_ok (VDDL-good, VDDA domain) --> RELQ = REL AND OK --> sw_lvl_neg --> REL_N (VNEG..VDDA)
    IBIAS (10 uA in) --> sw_bias --> 10 uA to every block (off 131 to 376 ns after BIAS_EN falls)

    VTN0 (on VSS) --------+------------------+
    sw_sense_n --VSN--> sw_square_n* --Isq--+-> sw_net_pw* + sw_amp_pw* (window limiter, clamps; REL_N) --VPW--> 1 kOhm --> p-well (50 pF)
    VTP0 (on VDDL) -------+------------------+
    sw_sense_p --VSP--> sw_square_p --Isq--+-> sw_net_nw + sw_amp_nw (window limiter, clamps, switched well NWX; RELQ) --VNW--> 1 kOhm --> n-well (50 pF)

    VPW = (RF/R1)*(VSN - VTN0) - RF*Isq,  Isq = G*((VSN - VTN0)/RX)^2,  G = K*RN/(2*k*VDDL)
    * drawn (layout/), simulated as its extraction

## Pins

| pin | type | direction | voltage range | purpose |
|---|---|---|---|---|
| VDDA | supply | in | 1.71 to 1.89 V | analog supply of every block; its absence or a level under about 1.59 V holds both clamps |
| VSS | supply | in | 0 V | ground |
| VNEG | supply | in | -0.84 to -0.76 V | negative rail of the p-well amplifier (off-chip for now) |
| VDDL | supply | in | 1.4 V (0 V in an outage) | the cluster's logic supply, the sequencer's supply and the n-well law's reference; while it is absent, and for 1.44 / 1.99 / 2.95 us at ff_hot / tt / ss_cold after it rises back through 1.2 V, both wells are clamped (sw_vddl_ok; design deck benches/design/vddl_ok.sp) |
| CLK | digital | in | 0 / VDDL, 25 MHz | sequencer clock: the sequence is counted in its cycles (EN's two-flop synchroniser, N_BIAS = 8, N_SETTLE = 50); the wake rows and READY's meaning hold at 25 MHz, the one frequency that every bench runs (benches/common/top.spice) |
| RST_N | digital | in | 0 / VDDL | asynchronous reset, active low. Hold it low until VDDA, VNEG and VDDL are valid, at power-up and after a VDDL outage: the sequencer's flops come up in any state, and some of those states release the wells with the bias off (BIAS_EN is set only on leaving S_OFF, so with EN high a start in S_BIAS, S_SETTLE or S_READY with BIAS_EN low never turns the bias on, and from some of those states REL and READY rise or stay high: rtl/sumwell_seq.sv). It clears BIAS_EN, REL and READY at once, EN high or low, the clock running or not; the wells' clamps close 35 to 41 ns later (design deck benches/design/reset_rel.sp) and sw_bias keeps the bias on 131 to 376 ns after BIAS_EN falls (design deck benches/design/bias_off.sp), so the amplifiers stay biased until the clamps hold; a reset of released wells is the range bench's case 5 (pwell_fbb) |
| EN | digital | in | 0 / VDDL | enable, asynchronous (two-flop synchroniser): bias after 2 cycles, release N_BIAS = 8 cycles later |
| READY | digital | out | 0 / VDDL | high N_BIAS + N_SETTLE cycles after EN (2.526 us after EN rises at 25 MHz, design deck benches/design/reset_rel.sp): both wells settled; low at once on RST_N, and together with REL when EN falls, at the clock edge on which the synchronised EN falls |
| IBIAS | analog current | in | 10 uA into the pin, at 0.62 to 0.72 V | bias reference, from a bench or bandgap current; the pin is sw_bias's diode-connected nfet_01v8 16/4, {{fig sumwell/spec/model/tt/command.log ribias_kohm}} / {{fig sumwell/spec/model/ss_cold/command.log ribias_kohm}} / {{fig sumwell/spec/model/ff_hot/command.log ribias_kohm}} kOhm at 10 uA at tt / ss_cold / ff_hot (model bench) |
| VTN0 | analog voltage | in | about 0.52 V from VSS, through <= 1 kOhm | nominal nMOS Vt: the value that the fit writes (model/fitted.json) |
| VTP0 | analog voltage | in | VDDL - {{fit p.vtp0_abs_v}} V, through <= 1 kOhm | nominal pMOS Vt referred to VDDL: the value that the fit writes (model/fitted.json) |
| VPW | analog voltage | out | -0.5 to +0.4 V (0 V while clamped) | the cluster's p-well, through its 1 kOhm strap to 50 pF |
| VNW | analog voltage | out | 1.0 to 1.55 V (VDDL while clamped) | the cluster's n-well, through its 1 kOhm strap to 50 pF |

## Operating conditions

| condition | value | how the runs hold it |
|---|---|---|
| VDDA | 1.8 V +-5 % (1.71 to 1.89 V) | 1.8 V at tt, 1.71 V at ss_cold, 1.89 V at ff_hot |
| VNEG | -0.8 V +-5 % (-0.84 to -0.76 V) | -0.8 V at tt, -0.76 V at ss_cold, -0.84 V at ff_hot |
| VDDL | 1.4 V | 1.4 V at every corner; 0 V to 1.4 V in 0.3 us, and an outage, in the range bench's cases |
| temperature | -40 to 125 C | 27 C at tt, -40 C at ss_cold, 125 C at ff_hot; the spread rows at 125 C |
| IBIAS | 10 uA into the pin | a bench current source with 10 MOhm beside it |
| VTN0, VTP0 | the fit's nominal values (model/fitted.json), VTN0 on VSS and VTP0 on VDDL, each through <= 1 kOhm | bench sources through 1 kOhm |
| load | each well: 1 kOhm strap, then 50 pF | 1 kOhm then 50 pF; the rows pm5_* also 1 kOhm then 5 pF |
| process corners | tt, ss, ff transistors; nominal, high, low resistors and capacitors | tt: tt, nominal; ss_cold: ss, high; ff_hot: ff, low |

## Absolute limits

The wells' safety bounds, held at every instant in DC with the law asking beyond the range,
through wake, EN toggling, reset, supply ramps in either order, a VDDL outage and return in which
RST_N is held low until VDDL has returned, and over 30 mismatch seeds of the wake at tt. After an
outage the sequencer's flops come back in any state (RST_N in the pins). The range bench's outage
(case 1) keeps RST_N high through it, so its figures stand for the one state in which ngspice
brings the flops back; an outage with RST_N held low is not a case of its own: the flops then
start from reset, as in the power-up of the same case. Each bound is a row of this run:

| bound | why | row (worst of the run) |
|---|---|---|
| VPW never below -0.55 V at any instant | a transmission gate's nMOS passing a 1 then sees VBS = VPW - VDDL = -1.95 V, the model's edge | {{row pwell_low}} |
| VNW never above 1.6 V at any instant | the n-well's reverse excursion | {{row nwell_high}} |
| forward bias at most 0.4 V: VPW at most 0.4 V | the p-well's forward edge (0.385 V designed, 11/40 of VDDL) | {{row pwell_fbb}}; through the wake over 30 seeds {{row wake_mm_pwell}} |
| forward bias at most 0.4 V: VNW at least VDDL - 0.4 V = 1.0 V | the n-well's forward edge (VDDL - 0.385 V designed) | {{row nwell_fbb}}; through the wake over 30 seeds {{row wake_mm_nwell}} |
| the switched well NWX at most 1.95 V | the 1.8 V devices in it see NWX - VSS across their terminals | {{row nwx_max}} |

| every 1.8 V device at most 1.95 V between any two terminals | the kit's 1.8 V devices' rating with margin (design review R11) | `make r11` (runs/r11.md, at ff_hot over the range bench's cases): largest 2.044 V, 29 devices above 1.95 V: **not held** (the open item r11-nodes) |

Where a row here reads missed, the bound is not held in this run, and no design should lean on it:
signoff/pending (Open items, below) gives the row's best figure, its cause and the attempts made.

## Transfer law

With x = Vtn - VTN0 and y = |Vtp| - |Vtp0| (the die's shift from nominal):

    VPW = A1n*x - A2n*x^2            VNW = VDDL - (A1p*y - A2p*y^2)
    A1 = 2*sqrt(2*phiF)/gamma,       A2 = 1/gamma^2

clipped to the output ranges (VPW -0.5 to +0.4 V, VNW 1.0 to 1.55 V; the limiters hold 15 mV
inside the forward edges). model/fit.py fits Vt against the body bias of the sensor's own unit
device (nfet_01v8 W = 4 um and pfet_01v8_hvt W = 1.0 um, L = 0.15 um; the nMOS unit at the
sensor's current, the pMOS unit at the current where one unit reads the averaged sensor's output) at tt,
125 C, and writes model/fitted.json, which this run's tree holds (its check that the committed
files equal a fresh fit: {{rebuilt}}):

| parameter | p-well (nMOS) | n-well (pMOS) |
|---|---|---|
| Vto (V) | {{fit n.vto_v}} | {{fit p.vto_v}} |
| gamma (sqrt V) | {{fit n.gamma_sqrtv}} | {{fit p.gamma_sqrtv}} |
| phiF (V) | {{fit n.phif_v}} | {{fit p.phif_v}} |
| A1 | {{fit n.a1}} | {{fit p.a1}} |
| A2 (1/V) | {{fit n.a2_per_v}} | {{fit p.a2_per_v}} |
| reference: VTN0 (V) / \|Vtp0\| (V) | {{fit n.vtn0_v}} | {{fit p.vtp0_abs_v}} |
| fit residual, rms / largest (mV) | {{fit n.fit_resid_rms_mv}} / {{fit n.fit_resid_max_mv}} | {{fit p.fit_resid_rms_mv}} / {{fit p.fit_resid_max_mv}} |
| network RF / R1 (Ohm) | {{fit n.net_pw.rf_ohm}} / {{fit n.net_pw.r1_ohm}} | {{fit p.net_nw.rf_ohm}} / {{fit p.net_nw.r1_ohm}} |

At tt the whole circuit (channel bench, tt: the sequencer as kit cells, the ring running on the
wells) settles VPW to {{fig sumwell/spec/channel/tt/run.log vpw_v}} V against the law's
{{fig sumwell/spec/channel/tt/run.log eqn_v}} V at x = {{fig sumwell/spec/channel/tt/run.log xn_mv}} mV,
and VNW to {{fig sumwell/spec/channel/tt/run.log vnw_v}} V at its forward edge, which the law
(y = {{fig sumwell/spec/channel/tt/run.log yp_mv}} mV) asks beyond; the ring runs at
{{fig sumwell/spec/channel/tt/run.log ring_mhz}} MHz on them. Same run, ss_cold: VPW
{{fig sumwell/spec/channel/ss_cold/run.log vpw_v}} V, VNW {{fig sumwell/spec/channel/ss_cold/run.log vnw_v}} V
(x = {{fig sumwell/spec/channel/ss_cold/run.log xn_mv}} mV, y = {{fig sumwell/spec/channel/ss_cold/run.log yp_mv}} mV:
both at their forward edges); ff_hot: VPW {{fig sumwell/spec/channel/ff_hot/run.log vpw_v}} V,
VNW {{fig sumwell/spec/channel/ff_hot/run.log vnw_v}} V (x = {{fig sumwell/spec/channel/ff_hot/run.log xn_mv}} mV,
y = {{fig sumwell/spec/channel/ff_hot/run.log yp_mv}} mV).

## Performance: the specification's rows

Every row of the locked limits file (signoff/sumwell.limits.toml, included by
signoff/sumwell.toml), its figure at each corner (the worst of a row's samples or values there),
its limit and its status in this run.

{{spec_table}}

What each row measures:

{{spec_rows}}

## Performance: the project's own rows

The bounds and checks that signoff/sumwell.toml adds to the specification's (the safety bounds,
the hold drifts, the switched well, the light-load phase margin, the sensors' mean shift, the
wake over 30 mismatch seeds).

{{own_table}}

What each row measures:

{{own_rows}}

## The drawn cells

The p-well core, each cell drawn by one klayout.db script (layout/), checked by its own
configuration: DRC in the kit's KLayout deck and in Magic, LVS by Magic and netgen, extraction
of capacitance only, and one row on the block alone, on its extraction.

{{cells_table}}

Layout pictures: doc/img/sw_net_pw_layout.png, doc/img/sw_square_n_layout.png,
doc/img/sw_amp_pw_layout.png (`make layout-png`).

## Curves

{{plots}}; each picture names its bench, corner and record, and runs/plots.md lists them.
They come from their benches' own runs at one corner, not from the run of the tables above.

- **DC transfer** at each corner, each well against the sensed shift with the law clipped to
  the range and the error against it with the 30 mV band: doc/img/transfer_tt.png,
  doc/img/transfer_ss_cold.png, doc/img/transfer_ff_hot.png (curves bench).

  ![transfer at tt](img/transfer_tt.png)

- **Wake** at tt, the wake bench's own case (the references at the fit's nominal values): VPW
  and VNW at the 50 pF nodes from EN, with the final value (the steady twin), the 10 mV band,
  the 2 us limit and each well's settling time: doc/img/wake_tt.png. The rows wake_pwell and
  wake_nwell take the slowest of the bench's three cases (this one, a shift of +50 mV inside
  both ranges, and a release into a reverse ask), so their figures can exceed this curve's.

  ![wake at tt](img/wake_tt.png)

- **Loop gain** of each amplifier at tt (loop bench, the mid-range point, 1 kOhm + 50 pF): |T|
  and its phase, crossover and phase margin marked: doc/img/loop_tt.png.

  ![loop gain at tt](img/loop_tt.png)

- **Ring frequency per process** at 125 C and tt's supplies (spread bench): ss, tt and ff dies
  with the wells at the rails and on sumwell, the typical frequency marked, and each spread
  (ff - ss) / tt: doc/img/spread_tt.png.

  ![ring frequency per process](img/spread_tt.png)

## Model

The behavioural model `model/sumwell.va` (Verilog-A, compiled by OpenVAF; continuous-time only)
has the top's analog pins (VDDA VSS VNEG VDDL EN IBIAS VTN0 VTP0 VPW VNW; EN taken as a level) and
drops into a bench in place of the transistors. Each well is written as the circuit computes it:

    x    = VSN - V(VTN0)                                  the die's nMOS shift as the sensor reads it
    z    = x - X0,  zeff = ZN*tanh(z/ZN) (z < 0), ZP*tanh(z/ZP) (z > 0)
    T    = zeff^2 for |zeff| <= ZS, 2*ZS*|zeff| - ZS^2 beyond
    Isq  = S*ln(1 + exp((G*T + I0)/S))                    the squarer
    u    = VOS + A1*x - RF*Isq                            the summing amplifier and its network
    VPW* = u - KH*ln(1 + exp((u - HI)/KH)) + KL*ln(1 + exp((LO - u)/KL))   the window limiter
    dV/dt = SR*tanh((VPW* - V)/(SR*TAU)), VPW = V through ROUT

and the n-well's mirror referred to VDDL (y = V(VTP0) - (VDDL - VSG), u = VOS - A1*y + RF*Isq(y),
VNW* = VDDL + limiter(u)). While EN is low, and for TREL after it rises, VPW is clamped to VSS and VNW
to VDDL. The model bench (`benches/model.py`, row model_pwell) takes every parameter from block
runs at the corner, each block on its own with its own sw_bias leg: the sensors, the networks
with their nodes held, each squarer with its output held at the summing node's level (a 5 mV grid
over x from -0.25 to +0.25 V, fitted over |x| <= 0.15 V), each amplifier with its network (its
output across both edges, a 10 uA load step and an input step). TREL is the sequencer's count:
{{fig sumwell/spec/model/tt/command.log trel_ns}} ns (2 + N_BIAS cycles of 25 MHz). The IBIAS pin
is a resistor of {{fig sumwell/spec/model/tt/command.log ribias_kohm}} kOhm (tt).

**Agreement** (source: model against the extracted p-well core, the {{run}}): the reference
VTN0 swept through its 1 kOhm on a 5 mV grid, x from -0.20 to +0.25 V (across the whole output
range and beyond both edges), on the model and on the transistors (sw_bias, sw_lvl_neg and the
p-well channel), the largest |VPW(model) - VPW(transistors)|:
{{fig sumwell/spec/model/tt/command.log pwell_err_mv}} mV at tt,
{{fig sumwell/spec/model/ss_cold/command.log pwell_err_mv}} mV at ss_cold and
{{fig sumwell/spec/model/ff_hot/command.log pwell_err_mv}} mV at ff_hot (row model_pwell, at
most 15 mV). The same sweep of VTP0 on the n-well channel (schematic, no row):
{{fig sumwell/spec/model/tt/command.log nwell_err_mv}} /
{{fig sumwell/spec/model/ss_cold/command.log nwell_err_mv}} /
{{fig sumwell/spec/model/ff_hot/command.log nwell_err_mv}} mV.

**Validity.** The squarer's parameters are fitted over |x| <= 0.15 V; beyond it (on this sweep)
both the model and the transistors sit on a limiter edge. The step's SR and TAU make a first-order
response after a slew; the amplifiers' own steps are not first order (the p-well's overshoots at
ss_cold), and the fit leaves {{fig sumwell/spec/model/tt/command.log pw_step_rms_pct}} % of the
swing rms at tt (p-well), {{fig sumwell/spec/model/ss_cold/command.log pw_step_rms_pct}} % at
ss_cold: use the model's wake for planning, not for the wake rows, which the transistors give.
Where the transistors' well lies beyond the kit's forward-bias validity, the bench says so in
its log; the model inherits that from its block runs.

p-well parameters (the model bench's block runs, the {{run}}):

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VSN: the sensor's output at its 10 uA leg | V | {{fig sumwell/spec/model/tt/command.log pw_vs_v}} | {{fig sumwell/spec/model/ss_cold/command.log pw_vs_v}} | {{fig sumwell/spec/model/ff_hot/command.log pw_vs_v}} |
| A1 = RF/R1 of the network |  | {{fig sumwell/spec/model/tt/command.log pw_a1}} | {{fig sumwell/spec/model/ss_cold/command.log pw_a1}} | {{fig sumwell/spec/model/ff_hot/command.log pw_a1}} |
| RF of the network | kOhm | {{fig sumwell/spec/model/tt/command.log pw_rf_kohm}} | {{fig sumwell/spec/model/ss_cold/command.log pw_rf_kohm}} | {{fig sumwell/spec/model/ff_hot/command.log pw_rf_kohm}} |
| G: the squarer's gain | uA/V^2 | {{fig sumwell/spec/model/tt/command.log pw_g_ua_per_v2}} | {{fig sumwell/spec/model/ss_cold/command.log pw_g_ua_per_v2}} | {{fig sumwell/spec/model/ff_hot/command.log pw_g_ua_per_v2}} |
| X0: the squarer's input offset | mV | {{fig sumwell/spec/model/tt/command.log pw_x0_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_x0_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_x0_mv}} |
| I0: the squarer's output offset (its pedestal's residue) | nA | {{fig sumwell/spec/model/tt/command.log pw_i0_na}} | {{fig sumwell/spec/model/ss_cold/command.log pw_i0_na}} | {{fig sumwell/spec/model/ff_hot/command.log pw_i0_na}} |
| ZS: the translinear range | mV | {{fig sumwell/spec/model/tt/command.log pw_zs_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_zs_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_zs_mv}} |
| ZN: the input follower's range below X0 | mV | {{fig sumwell/spec/model/tt/command.log pw_zn_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_zn_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_zn_mv}} |
| ZP: the input follower's range above X0 | mV | {{fig sumwell/spec/model/tt/command.log pw_zp_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_zp_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_zp_mv}} |
| VOS: the amplifier's output offset | mV | {{fig sumwell/spec/model/tt/command.log pw_vos_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_vos_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_vos_mv}} |
| LO: the reverse edge | V | {{fig sumwell/spec/model/tt/command.log pw_lo_v}} | {{fig sumwell/spec/model/ss_cold/command.log pw_lo_v}} | {{fig sumwell/spec/model/ff_hot/command.log pw_lo_v}} |
| HI: the forward edge | V | {{fig sumwell/spec/model/tt/command.log pw_hi_v}} | {{fig sumwell/spec/model/ss_cold/command.log pw_hi_v}} | {{fig sumwell/spec/model/ff_hot/command.log pw_hi_v}} |
| KL: the reverse edge's knee | mV | {{fig sumwell/spec/model/tt/command.log pw_kl_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_kl_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_kl_mv}} |
| KH: the forward edge's knee | mV | {{fig sumwell/spec/model/tt/command.log pw_kh_mv}} | {{fig sumwell/spec/model/ss_cold/command.log pw_kh_mv}} | {{fig sumwell/spec/model/ff_hot/command.log pw_kh_mv}} |
| ROUT: closed-loop output resistance | Ohm | {{fig sumwell/spec/model/tt/command.log pw_rout_ohm}} | {{fig sumwell/spec/model/ss_cold/command.log pw_rout_ohm}} | {{fig sumwell/spec/model/ff_hot/command.log pw_rout_ohm}} |
| SR: slew rate | V/us | {{fig sumwell/spec/model/tt/command.log pw_sr_v_per_us}} | {{fig sumwell/spec/model/ss_cold/command.log pw_sr_v_per_us}} | {{fig sumwell/spec/model/ff_hot/command.log pw_sr_v_per_us}} |
| TAU: small-signal time constant | ns | {{fig sumwell/spec/model/tt/command.log pw_tau_ns}} | {{fig sumwell/spec/model/ss_cold/command.log pw_tau_ns}} | {{fig sumwell/spec/model/ff_hot/command.log pw_tau_ns}} |

n-well parameters (same runs; LO and HI are VNW - VDDL):

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VSG = VDDL - VSP: the pMOS sensor's output | V | {{fig sumwell/spec/model/tt/command.log nw_vs_v}} | {{fig sumwell/spec/model/ss_cold/command.log nw_vs_v}} | {{fig sumwell/spec/model/ff_hot/command.log nw_vs_v}} |
| A1 = RF/R1 of the network |  | {{fig sumwell/spec/model/tt/command.log nw_a1}} | {{fig sumwell/spec/model/ss_cold/command.log nw_a1}} | {{fig sumwell/spec/model/ff_hot/command.log nw_a1}} |
| RF of the network | kOhm | {{fig sumwell/spec/model/tt/command.log nw_rf_kohm}} | {{fig sumwell/spec/model/ss_cold/command.log nw_rf_kohm}} | {{fig sumwell/spec/model/ff_hot/command.log nw_rf_kohm}} |
| G: the squarer's gain | uA/V^2 | {{fig sumwell/spec/model/tt/command.log nw_g_ua_per_v2}} | {{fig sumwell/spec/model/ss_cold/command.log nw_g_ua_per_v2}} | {{fig sumwell/spec/model/ff_hot/command.log nw_g_ua_per_v2}} |
| X0: the squarer's input offset | mV | {{fig sumwell/spec/model/tt/command.log nw_x0_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_x0_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_x0_mv}} |
| I0: the squarer's output offset (its pedestal's residue) | nA | {{fig sumwell/spec/model/tt/command.log nw_i0_na}} | {{fig sumwell/spec/model/ss_cold/command.log nw_i0_na}} | {{fig sumwell/spec/model/ff_hot/command.log nw_i0_na}} |
| ZS: the translinear range | mV | {{fig sumwell/spec/model/tt/command.log nw_zs_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_zs_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_zs_mv}} |
| ZN: the input follower's range below X0 | mV | {{fig sumwell/spec/model/tt/command.log nw_zn_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_zn_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_zn_mv}} |
| ZP: the input follower's range above X0 | mV | {{fig sumwell/spec/model/tt/command.log nw_zp_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_zp_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_zp_mv}} |
| VOS: the amplifier's output offset | mV | {{fig sumwell/spec/model/tt/command.log nw_vos_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_vos_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_vos_mv}} |
| LO: the reverse edge | V | {{fig sumwell/spec/model/tt/command.log nw_lo_v}} | {{fig sumwell/spec/model/ss_cold/command.log nw_lo_v}} | {{fig sumwell/spec/model/ff_hot/command.log nw_lo_v}} |
| HI: the forward edge | V | {{fig sumwell/spec/model/tt/command.log nw_hi_v}} | {{fig sumwell/spec/model/ss_cold/command.log nw_hi_v}} | {{fig sumwell/spec/model/ff_hot/command.log nw_hi_v}} |
| KL: the reverse edge's knee | mV | {{fig sumwell/spec/model/tt/command.log nw_kl_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_kl_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_kl_mv}} |
| KH: the forward edge's knee | mV | {{fig sumwell/spec/model/tt/command.log nw_kh_mv}} | {{fig sumwell/spec/model/ss_cold/command.log nw_kh_mv}} | {{fig sumwell/spec/model/ff_hot/command.log nw_kh_mv}} |
| ROUT: closed-loop output resistance | Ohm | {{fig sumwell/spec/model/tt/command.log nw_rout_ohm}} | {{fig sumwell/spec/model/ss_cold/command.log nw_rout_ohm}} | {{fig sumwell/spec/model/ff_hot/command.log nw_rout_ohm}} |
| SR: slew rate | V/us | {{fig sumwell/spec/model/tt/command.log nw_sr_v_per_us}} | {{fig sumwell/spec/model/ss_cold/command.log nw_sr_v_per_us}} | {{fig sumwell/spec/model/ff_hot/command.log nw_sr_v_per_us}} |
| TAU: small-signal time constant | ns | {{fig sumwell/spec/model/tt/command.log nw_tau_ns}} | {{fig sumwell/spec/model/ss_cold/command.log nw_tau_ns}} | {{fig sumwell/spec/model/ff_hot/command.log nw_tau_ns}} |

## Monte Carlo

`make mc` (record runs/mc.md, the tree and date named there; source: model) draws 200 dies
and gives each its ring frequency, at 125 C and VDDL 1.4 V, with the wells at the rails and on
sumwell. Its parts:

- **The ring fit** (model/ringfit.py): the specification's ring as transistors with its wells held
  by bench sources, at tt, ss, ff, sf and fs, on a 5 ps step. The frequency is fitted against the
  ring devices' constant-current Vt shifts and the two wells, 11 terms over {{record mc.md fit_runs}} runs:
  {{record mc.md fit_rms_pct}} % rms and {{record mc.md fit_max_pct}} % at most. The {{record mc.md heldout_runs}} runs left out of
  the fit are within {{record mc.md heldout_max_pct}} %.
- **The draw.** The kit's mc section varies polycd, activecd, nldd and the junction capacitances
  of these devices, but not their vth0. Over eight fixed seeds it gives a ring-device Vt sigma of
  {{record mc.md mc_section_sigma_n_mv}} mV (nMOS) and {{record mc.md mc_section_sigma_p_mv}} mV (pMOS). Taking the
  corners as 3 sigma gives {{record mc.md corner_sigma_n_mv}} and {{record mc.md corner_sigma_p_mv}} mV. So the
  corners' Vt shifts are taken as 3 sigma, nMOS and pMOS independent, with fixed seeds.
- **The wells.** Each die's wells come from the compiled model with its parameters from block runs
  at tt, 125 C. The sensor's units (nMOS W = 4 um, pMOS W = 1.0 um, the ring's own pMOS) see
  {{record mc.md sensor_slope_n}} (nMOS) and {{record mc.md sensor_slope_p}} (pMOS) of the ring devices' shift: a line fitted
  over the five processes.

**Result** over {{record mc.md dies}} dies: the frequency sigma is {{record mc.md sigma_rails_mhz}} MHz at the rails and
{{record mc.md sigma_sumwell_mhz}} MHz on sumwell, so **sigma_reduction = {{record mc.md sigma_reduction}}** (90 %
bootstrap interval {{record mc.md sigma_reduction_p5}} to {{record mc.md sigma_reduction_p95}}), against the stretch row's 2.5:
missed. The same Monte Carlo with ideal wells gives the output ranges' own bound,
{{record mc.md bound}} ({{record mc.md bound_p5}} to {{record mc.md bound_p95}}). Ideal wells cancel each die's shift through the
fit and are clipped to the output ranges. The gap is mostly the nMOS sensor's part of the shift
(doc/notes/mc-sensor-sees-part-of-ring-shift.md): its 4 um units see about 0.6 of the ring's
nMOS shift, where the pMOS sensor's 1.0 um units are the ring's own device (doc/notes/spread-ring-drawn-junctions.md).
In CI the bench `mc` runs the
same code on 40 dies (row mc_stretch, above).

![ring frequency of 200 dies](img/mc_hist.png)

## Forward body bias beyond the kit's stated model validity

The kit states its transistor models valid for forward body bias only to +0.3 V on the nfet and
0.1 V on the pfet. sumwell's forward edges are 0.385 V on the p-well and VDDL - 0.385 V on the
n-well (the specification's range goes to 0.4 V), so the kit's transistors on a well at or near
a forward edge (the ring on the wells, the sensors' replicas and the fit's unit device) are
simulated beyond that validity wherever VPW is above 0.3 V or VNW below VDDL - 0.1 V = 1.3 V.
Those figures are marked here:

- **The law itself**: model/fit.py fits Vt over body biases from {{fit definition.vbs_v.0}} V to
  {{fit definition.vbs_v.1}} V (forward positive; model/fitted.json), so A1, A2, and with them every
  row judged against the law, take the forward part of the fit from beyond the validity.
- **At the forward edges** (beyond on both wells): pwell_fbb and nwell_fbb (the range bench's
  forward cases), wake_mm_pwell and wake_mm_nwell (the wake at tt's own shift, both wells
  forward), the forward-edge points of pm_*, pm5_* (loop bench, shift +0.40 V: both limiters at
  their forward edges), and eq_pwell and
  eq_nwell where their sweeps reach the forward edges.
- **At the corners' own shift**: at tt and ss_cold both wells sit at or near their forward edges
  (channel bench, {{run}}: VPW {{fig sumwell/spec/channel/tt/run.log vpw_v}} V and VNW
  {{fig sumwell/spec/channel/tt/run.log vnw_v}} V at tt, VPW {{fig sumwell/spec/channel/ss_cold/run.log vpw_v}} V
  and VNW {{fig sumwell/spec/channel/ss_cold/run.log vnw_v}} V at ss_cold): main_tt, main_corners
  (tt, ss_cold), power (tt), the wake rows' first case at tt and ss_cold, and the range rows'
  forward cases; at ff_hot both wells are reverse-biased and within the validity.
- **The n-well at +50 mV**: the rows whose decks put the shift at x = y = +50 mV (wake's second
  case at every corner, the loop bench's mid point for pm_nwell and pm5_nwell, match_nwell and
  sense_p_shift) hold VNW near the law's {{law nw 0.05}} V there (model/fitted.json), more than
  0.1 V forward on the pfet: beyond its validity; the p-well there, near the law's
  {{law pw 0.05}} V, is within the nfet's 0.3 V.
- **The spread rows** (spread, spread_stretch): the ss die with its wells on sumwell at 125 C
  sits at VNW {{fig sumwell/spec/spread/tt_temp_125/command.log sumwell_ss_vnw_v}} V (beyond the
  pfet's 0.1 V) and VPW {{fig sumwell/spec/spread/tt_temp_125/command.log sumwell_ss_vpw_v}} V
  (within the nfet's 0.3 V) (spread bench at tt's supplies, {{run}}); the ring's frequency there
  rests on the pfet's model beyond its validity. The output ranges' bound below (0.4 V forward on
  both wells) is beyond it on both.
- **Within the validity**: pwell_rbb, nwell_rbb and both hold drifts (the reverse hold), the
  rows at ff_hot's own shift, and the logic and flow rows (no body bias).

## The stretch row's bound

The stretch row spread_stretch asks for a ratio of at most 0.4. With the ring's wells held at
the output ranges' edges (the ss die at +0.4 V / VDDL - 0.4 V, the ff die at -0.5 V / VDDL +
0.15 V; the ring alone, 125 C) the ratio is {{record spread_edges.md edge_ratio}}
(runs/spread_edges.md, `make spread-edges`, benches/spread.py --edges): no law held to the
output ranges reaches 0.4, and the n-well's 0.15 V of reverse range is what limits it. This run:
{{row spread_stretch}}.

## What was not simulated

- **Noise**: no noise figure is given. ngspice's devices are silent in transient, so the
  transient benches show no noise at the wells, and the noise of the clocked parts (the
  sequencer, the ring on the wells) would be an estimate from .noise; no bench runs .noise
  (the runs use KLU, which breaks .noise).
- **Supply rejection**: no bench injects ripple on VDDA, VNEG or VDDL; the wells' response to
  supply noise is not given.
- **VDDL other than 1.4 V** while enabled: every corner holds VDDL at 1.4 V; only its ramp from
  0 V and an outage are simulated (range bench). The n-well law is referred to VDDL by design;
  the VDDL range that its edges allow is not given (signoff/pending, vddl-range).
- **CLK other than 25 MHz**: no bench runs another frequency (CLK in the pins).
- **The sequencer's start states without RST_N**: the sequencer's fix of design review P3 is not
  built (signoff/pending, seq-power-up); RST_N in the pins says how it is held.
- **Temperature and process crossings** beyond the three corners: slow-hot and fast-cold dies
  are not in the sign-off corners; runs/crossings.md (make crossings) runs eq, loop and wake at
  four crossings once, outside the tables above, and lists its misses in signoff/pending.
- **Mismatch at ss_cold and ff_hot**: the mismatch rows run at tt only (30 fixed seeds).
- **Parasitic resistance**: the drawn cells are extracted with capacitance only; the n-well
  channel and every undrawn block are schematic with estimated wire loads.
- **Layout checks not run** on the drawn cells: density rules and antenna rules (the drawn cells'
  reports: "density rules run only on cells with density = true", "antenna rules are not run").
- **The n-well squarer's term alone**: sw_square_p has no bench of its own on the block alone
  (signoff/pending, sqnw-term).
- **Every 1.8 V device's largest terminal voltage at ff_hot** is not printed by a whole-circuit
  check (signoff/pending, r11-nodes); the row nwx_max bounds the switched well.
- **IBIAS and reference tolerances**: IBIAS is an exact 10 uA and VTN0, VTP0 are exact bench
  values through 1 kOhm; their error budgets are not simulated.
- **ESD, latch-up and ageing**: not simulated.

## Open items

The pending list of this run's tree (signoff/pending), as written there:

{{pending}}
