# sumwell: build, run and test.
#   make          the main job: both channels at typical on the ring (VPW, VNW, the equation, the ring)
#   make test     what .ci/run runs after installing: build, signoff run whole, pytest
#   make seq      the sequencer's netlist of kit cells (build/seq/sumwell_seq.spice)
#   make ring-cells  the ring's kit cells as drawn, extracted by Magic (build/ring/kit_cells_drawn.spice)
#   make fit      the fit and its generated files (model/fitted.*, cells/sw_net_*.spice)
#   make crossings  each block's shortest bench at the specification's crossings (runs/crossings.md)
#   make ring-step  the spread bench at 5 ps and again at 2.5 ps, at 125 C (runs/ring_step.md)
#   make spread-edges  the spread ratio with the wells at the output ranges' edges (runs/spread_edges.md)
#   make mc       the 200-die Monte Carlo on the model and the ring fit (runs/mc.md, doc/img/mc_hist.png)
#   make r11      every 1.8 V device's largest terminal difference over the range cases at ff_hot (runs/r11.md)
#   make layout   the drawn cells' GDS (build/gds/), from their klayout.db scripts in layout/
#   make venv     the Python environment of the scripts and tests (build/venv, from requirements.txt)
#   make plots    the datasheet's curves (doc/img/, record runs/plots.md)
#   make datasheet RUN=build/signoff  doc/datasheet.md from one run of every configuration
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
# every target, and the scripts that signoff runs (post, command benches), find the venv's python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/sumwell.toml
# the Python that has the klayout module (the machine gives it as PYTHON_EXE)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := sw_net_pw sw_square_n sw_amp_pw

.PHONY: main build seq ring-cells fit plots datasheet test signoff pytest clean ring-step spread-edges crossings mc r11 venv layout layout-png refit
main: seq ring-cells venv layout
	signoff sim $(CONFIG) main --corner tt --out build/main -j 1
	@awk -F' *= *' '/^(vpw_v|vnw_v|eqn_v|eqp_v|tgn|tgp|xn_mv|yp_mv|errpw_mv|errnw_mv|ring_mhz) /{v[$$1]=$$2+0} \
	  END{ if (!("errpw_mv" in v) || !("errnw_mv" in v)) { print "main: the run printed no errors (see build/main)"; exit 1 } \
	  printf "sumwell at tt (27 C, VDDA 1.8 V, VNEG -0.8 V, VDDL 1.4 V), the p-well core as its extraction, the rest schematic, enabled by bench levels:\n"; \
	  printf "  VPW %.4f V, target %.4f V (law %.4f V at x = %+.1f mV): error %.1f mV, limit 30 mV: %s\n", v["vpw_v"], v["tgn"], v["eqn_v"], v["xn_mv"], v["errpw_mv"], (v["errpw_mv"] <= 30 ? "met" : "missed"); \
	  printf "  VNW %.4f V, target %.4f V (law %.4f V at y = %+.1f mV): error %.1f mV, limit 30 mV: %s\n", v["vnw_v"], v["tgp"], v["eqp_v"], v["yp_mv"], v["errnw_mv"], (v["errnw_mv"] <= 30 ? "met" : "missed"); \
	  printf "  ring of 15 stages on the wells: %.1f MHz\n", v["ring_mhz"] }' build/main/spec/main/tt/run.log

build: seq ring-cells venv layout refit

# the fit run afresh into build/fit: signoff's [[rebuilt]] holds the committed generated files
# (model/fitted.*, cells/sw_net_*.spice) equal to these
refit: build/fit/model/fitted.json

build/fit/model/fitted.json: model/fit.py model/squarer.py | $(VENV)/.installed
	$(PYTHON) model/fit.py --out build/fit

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py cells/%.spice
	$(KLAYOUT_PYTHON) layout/$*.py $@

# the drawn cells' pictures for the docs (doc/img/CELL_layout.png)
layout-png: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/png.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the ring's kit cells (benches/ring.spice) from the kit's own layouts, with their drawn junctions
ring-cells: build/ring/kit_cells_drawn.spice

build/ring/kit_cells_drawn.spice: flow/ring_cells.py | $(VENV)/.installed
	$(PYTHON) flow/ring_cells.py $@

seq: build/seq/sumwell_seq.spice

build/seq/sumwell_seq.spice: rtl/sumwell_seq.sv flow/seq_synth.ys flow/seq_spice.py | $(VENV)/.installed
	@mkdir -p build/seq
	sed "s#@KIT_LIB@#$(KIT_LIB)#g" flow/seq_synth.ys > build/seq/seq_synth.ys
	yosys -q -l build/seq/yosys.log -s build/seq/seq_synth.ys
	$(PYTHON) flow/seq_spice.py build/seq/sumwell_seq.json $(KIT_SPICE) $@

# The datasheet's curves, each from its bench's run at one corner (one thread, one run at a time):
# the transfer curves at each corner (doc/img/transfer_CORNER.png), the wake at tt (wake_tt.png,
# the bench's own case), each amplifier's loop gain at tt (loop_tt.png) and the ring frequency per
# process at tt's supplies and 125 C (spread_tt.png); runs/plots.md records the commands and the tree.
# A bench whose rows miss still leaves its record; a run that leaves none fails its plot.
PLOTS := build/plots
plots: seq ring-cells venv layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) curves --corner $$corner --out build/curves_$$corner -j 1 >/dev/null && \
	  $(PYTHON) doc/plot_curves.py build/curves_$$corner/spec/curves/$$corner $$corner doc/img/transfer_$$corner.png || exit 1; \
	done
	@mkdir -p $(PLOTS)
	rm -rf $(PLOTS)/wake_tt $(PLOTS)/loop_tt $(PLOTS)/spread_tt
	-signoff sim $(CONFIG) wake --corner tt --out $(PLOTS)/wake_tt -j 1 > $(PLOTS)/wake_tt.log 2>&1
	$(PYTHON) doc/plot_wake.py $(PLOTS)/wake_tt/spec/wake/tt doc/img/wake_tt.png
	-signoff sim $(CONFIG) loop --corner tt --out $(PLOTS)/loop_tt -j 1 > $(PLOTS)/loop_tt.log 2>&1
	$(PYTHON) doc/plot_loop.py $(PLOTS)/loop_tt/spec/loop/tt doc/img/loop_tt.png
	-signoff sim $(CONFIG) spread --corner tt --at temp=125 --out $(PLOTS)/spread_tt -j 1 > $(PLOTS)/spread_tt.log 2>&1
	@# signoff sim names the folder tt_temp_125.0 (signoff run: tt_temp_125): the one folder that it made
	folders=($(PLOTS)/spread_tt/spec/spread/tt_temp_125*); [ $${#folders[@]} -eq 1 ] && [ -d "$${folders[0]}" ] || \
	  { echo "plots: no single spread run folder in $(PLOTS)/spread_tt/spec/spread" >&2; exit 1; }; \
	$(PYTHON) doc/plot_spread.py "$${folders[0]}" doc/img/spread_tt.png
	@{ echo "# Curves"; echo; \
	  echo "Written by \`make plots\` (Makefile) on $$(date -u +%Y-%m-%d), tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/img' ':!runs/plots.md' || echo ', with uncommitted changes'):"; \
	  echo "each picture in doc/img/ from its bench's run (the drawn p-well core as its extraction, the rest schematic)."; echo; \
	  echo "| picture | run | script |"; echo "|---|---|---|"; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "| transfer_$$corner.png | \`signoff sim $(CONFIG) curves --corner $$corner\` | doc/plot_curves.py |"; done; \
	  echo "| wake_tt.png | \`signoff sim $(CONFIG) wake --corner tt\` (record wake_1.csv) | doc/plot_wake.py |"; \
	  echo "| loop_tt.png | \`signoff sim $(CONFIG) loop --corner tt\` (record loop_ac.csv) | doc/plot_loop.py |"; \
	  echo "| spread_tt.png | \`signoff sim $(CONFIG) spread --corner tt --at temp=125\` (command.log) | doc/plot_spread.py |"; \
	} > runs/plots.md; cat runs/plots.md

# The datasheet (doc/datasheet.md) from doc/datasheet.in.md and the figures of one run of every
# configuration in signoff/: make datasheet RUN=build/signoff [RUN_LABEL="CI run"] (RUN's own
# clone gives the commit, the configurations and the pending list).
RUN ?= build/signoff
RUN_LABEL ?= CI run
datasheet: venv
	$(PYTHON) doc/datasheet.py $(RUN) --label "$(RUN_LABEL)" --out doc/datasheet.md

fit: venv
	$(PYTHON) model/fit.py

# The ring's time step shown converged (design review L9): benches/spread.py --halve at each
# sign-off corner's supplies and 125 C; the record keeps each run's figures, failures too.
ring-step: seq ring-cells venv layout
	@{ echo "# Ring time step: 5 ps against 2.5 ps"; echo; \
	  echo "Written by \`make ring-step\` (Makefile) on $$(date -u +%Y-%m-%d): \`signoff sim benches/records.toml ring_step --corner C --at temp=125\`,"; \
	  echo "which runs benches/spread.py --halve: the six ring frequencies of the spread row at a 5 ps maximum step,"; \
	  echo "then again at 2.5 ps; step_change_pct is the largest change of any of them (at most 0.1 % holds the step converged)."; echo; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "## $$corner"; echo; echo '```'; \
	    signoff sim benches/records.toml ring_step --corner $$corner --at temp=125 --out build/ring_step_$$corner -j 1 2>&1 | grep -E "^ring_step|error|rror" || echo "ring_step $$corner: no figures (the run failed)"; \
	    echo '```'; echo; \
	  done; } > runs/ring_step.md; cat runs/ring_step.md

# The output ranges' own bound on the spread (architecture, "Spread"): benches/spread.py --edges at
# each sign-off corner's supplies and 125 C, the three corners at once; failures are kept too.
spread-edges: seq ring-cells venv layout
	@mkdir -p build/spread_edges
	@for corner in tt ss_cold ff_hot; do \
	  ( signoff sim benches/records.toml spread_edges --corner $$corner --at temp=125 --out build/spread_edges/$$corner -j 1 2>&1 \
	      | grep -E "^spread_edges|rror" || echo "spread_edges $$corner: no figures (the run failed)" ) > build/spread_edges/$$corner.txt & \
	done; wait
	@{ echo "# Spread ratio with the wells at the output ranges' edges"; echo; \
	  echo "Written by \`make spread-edges\` (Makefile) on $$(date -u +%Y-%m-%d): \`signoff sim benches/records.toml spread_edges --corner C --at temp=125\`,"; \
	  echo "which runs benches/spread.py --edges: the spread row's six ring frequencies (sumwell and the rails, at ss, tt, ff),"; \
	  echo "then the ring at ss with both wells at their forward edges (VPW +0.4 V, VNW VDDL - 0.4 V) and at ff at their reverse"; \
	  echo "edges (VPW -0.5 V, VNW VDDL + 0.15 V), held by bench sources. edge_ratio is the spread ratio with those in place of"; \
	  echo "sumwell's wells: the lowest that a controller held to the output ranges can reach, against the stretch row's 0.4."; echo; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "## $$corner"; echo; echo '```'; cat build/spread_edges/$$corner.txt; echo '```'; echo; \
	  done; } > runs/spread_edges.md; cat runs/spread_edges.md

# The crossings that the specification's ranges allow (benches/records.toml's corners, and
# ss_cold): each block's shortest bench once, outside CI: eq (the two channels in DC: sensors,
# squarers, networks, amplifiers), loop (each amplifier's loop gain) and wake (its three cases:
# the whole circuit with its sequencer, level shifters and bias from EN). The record keeps every
# row line that signoff printed, failures too.
CROSSINGS := ss_cold ff_hot_lowv ss_cold_rclow ff_hot_rchigh
crossings: seq ring-cells venv layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  ( for bench in eq loop wake; do \
	      signoff sim benches/records.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench -j 1 2>&1 \
	        | grep -E "^($$bench |row )" || echo "$$bench $$corner: no figures (the run failed; see build/crossings/$$corner/$$bench)"; \
	    done > build/crossings/$$corner.txt ) & \
	done; wait
	@{ echo "# Crossings"; echo; \
	  echo "Written by \`make crossings\` (Makefile) on $$(date -u +%Y-%m-%d), tree of commit $$(git rev-parse --short HEAD): \`signoff sim benches/records.toml BENCH --corner C\`"; \
	  echo "for BENCH in eq, loop and wake and C in $(CROSSINGS) (benches/records.toml: ss_cold is the sign-off corner,"; \
	  echo "ss, -40 C, low supplies with high res and cap; ff_hot_lowv is ff, 125 C, VDDA 1.71 V, VNEG -0.76 V;"; \
	  echo "ss_cold_rclow is ss transistors, -40 C, low supplies with low res and cap; ff_hot_rchigh is ff, 125 C,"; \
	  echo "high supplies with high res and cap), the four corners at once, one thread each. The drawn cells as"; \
	  echo "their extraction, the rest schematic with estimated wire loads. Every row line is printed, met or missed."; echo; \
	  for corner in $(CROSSINGS); do \
	    echo "## $$corner"; echo; echo '```'; cat build/crossings/$$corner.txt; echo '```'; echo; \
	  done; } > runs/crossings.md; cat runs/crossings.md

# The 200-die Monte Carlo of the ring's frequency on sumwell's model and the ring-frequency fit
# (use case 6, mc_stretch): benches/mc.py --dies 200 --seeds 8 through signoff sim (benches/records.toml's
# mc200, at tt: the model's block runs and the ring fit at 125 C). The record keeps the bench's whole
# output, failures too; doc/plot_mc.py draws doc/img/mc_hist.png from the run's dies' table.
MC_RUN := build/mc/spec/mc200/tt
mc: seq ring-cells venv layout
	@rm -rf build/mc build/mc_sim.txt build/mc_plot.txt
	@commit=$$(git rev-parse --short HEAD); status=0; \
	signoff sim benches/records.toml mc200 --corner tt --out build/mc -j 1 > build/mc_sim.txt 2>&1; \
	if [ -f $(MC_RUN)/dies.csv ] && grep -q "^sigma_reduction = " $(MC_RUN)/command.log && ! grep -q "^mc: error" $(MC_RUN)/command.log; then \
	  $(PYTHON) doc/plot_mc.py $(MC_RUN)/dies.csv doc/img/mc_hist.png "runs/mc.md: make mc, tree of commit $$commit" > build/mc_plot.txt 2>&1 || status=1; \
	else status=1; fi; \
	{ echo "# Monte Carlo: the ring's frequency over 200 dies on the model"; echo; \
	  echo "Written by \`make mc\` (Makefile) on $$(date -u +%Y-%m-%d), tree of commit $$commit: \`signoff sim benches/records.toml mc200 --corner tt\`,"; \
	  echo "which runs \`python3 benches/mc.py --dies 200 --seeds 8\` (one thread a run, at most two at a time): the ring fit"; \
	  echo "(model/ringfit.py: the constant-current Vt of the ring's and the sensor's devices at tt, ss, ff, sf and fs, and the ring"; \
	  echo "as transistors with its wells held by bench sources, 125 C, VDDL 1.4 V, 5 ps maximum step; each run with the fit's"; \
	  echo "residual, and the runs left out of the fit), the kit's mc section at eight fixed seeds against the corners, the"; \
	  echo "model from block runs at tt, 125 C (benches/model.py), and 200 dies drawn with a fixed seed (model/montecarlo.py)."; \
	  echo "Ring frequencies of the dies come from the fit; the wells from the compiled Verilog-A model. Source: model."; \
	  echo "sigma_reduction = sigma(f, wells at the rails) / sigma(f, wells on sumwell); p5 and p95 are its 90 % bootstrap"; \
	  echo "interval over the dies; bound is the same with ideal wells (each cancelling its device's shift through the fit,"; \
	  echo "clipped to the output ranges). The stretch row mc_stretch asks for at least 2.5."; echo; \
	  if [ $$status -eq 0 ]; then echo "Histogram: doc/img/mc_hist.png (doc/plot_mc.py, from this run's dies' table)."; \
	  else echo "**The run failed**: no figures or no histogram from it (see the output below and build/mc)."; fi; echo; \
	  echo "## signoff sim"; echo; echo '```'; grep -E "^(mc200 |row )|rror" build/mc_sim.txt || echo "signoff sim printed no summary (see build/mc_sim.txt)"; echo '```'; echo; \
	  echo "## The bench's output"; echo; echo '```'; cat $(MC_RUN)/command.log 2>/dev/null || echo "no command.log: the bench did not run (see build/mc_sim.txt)"; \
	  cat build/mc_plot.txt 2>/dev/null; echo '```'; } > runs/mc.md; \
	cat runs/mc.md; exit $$status
# R11 (design review; architecture, "Headroom"): no 1.8 V device above 1.95 V across any two terminals.
# benches/r11.py writes build/r11/r11.sp: the range bench's circuit and cases (supply ramps in either
# order, wake, EN toggling, reset, VDDL outage, reverse hold, reset while released) with, after each
# case, every 1.8 V device's largest terminal difference, its instant and its node voltages then. The devices are read
# from the netlists that the run uses (the drawn cells' extraction from signoff extract, the other
# cells' schematics, the kit's level shifter), by model name; the sequencer's kit cells sit on VDDL
# and VSS alone and are left out. One run at ff_hot (VDDA 1.89 V, VNEG -0.84 V, 125 C), then the
# reader walks the run's own netlist again and writes the record, failures too; make r11 fails when
# the run or the reading fails or a device is above 1.95 V.
R11_CELLS = $(DRAWN:%=build/extracted/%.spice) $(wildcard cells/sw_*.spice) $(KIT_SPICE)
R11_LEAVE = sumwell_seq=the sequencer: its kit cells sit on VDDL and VSS alone (1.4 V)
R11_CASES = 1=events,2=VDDA first,3=VDDA slow,4=reverse hold,5=reset while released
R11_SIM = signoff sim benches/design/r11.toml r11 --corner ff_hot --out build/r11/sim -j 1
r11: seq ring-cells venv layout
	@rm -rf build/r11; mkdir -p build/r11
	@start=$$(date +%s); status=0; \
	signoff extract $(CONFIG) $(DRAWN) > build/r11/extract.txt 2>&1 || { status=2; echo "signoff extract failed:"; tail -5 build/r11/extract.txt; } > build/r11/record.txt; \
	if [ $$status = 0 ]; then \
	  $(PYTHON) benches/r11.py deck benches/range.sp build/r11/r11.sp --cells $(R11_CELLS) --leave "$(R11_LEAVE)" > build/r11/deck.txt 2>&1 \
	    || { status=2; echo "the deck was not written:"; cat build/r11/deck.txt; } > build/r11/record.txt; \
	fi; \
	if [ $$status = 0 ]; then \
	  $(R11_SIM) > build/r11/sim.txt 2>&1; \
	  $(PYTHON) benches/r11.py read build/r11/sim/spec/r11/ff_hot --leave "$(R11_LEAVE)" --cases "$(R11_CASES)" > build/r11/record.txt 2> build/r11/read.txt; \
	  status=$$?; \
	fi; \
	seconds=$$(( $$(date +%s) - start )); \
	{ echo "# R11: every 1.8 V device's largest terminal difference at ff_hot"; echo; \
	  echo "Written by \`make r11\` (Makefile) on $$(date -u +%Y-%m-%d), tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout model rtl flow signoff || echo ' with uncommitted changes'), in $$seconds s on one thread:"; \
	  echo "\`$(R11_SIM)\`, whose deck build/r11/r11.sp benches/r11.py wrote from benches/range.sp: the range bench's five cases"; \
	  echo "(1 events: VDDL first, then VDDA and VNEG slowly, wake, EN toggling, reset, a VDDL outage with VDDA up; 2 VDDA first;"; \
	  echo "3 VDDA slow; 4 the reverse hold; 5 reset while released) at ff_hot (ff, 125 C, VDDA 1.89 V, VNEG -0.84 V, VDDL 1.4 V, low res and cap), and after"; \
	  echo "each case, for every 1.8 V device (by model name: nfet_01v8, pfet_01v8 and their lvt and hvt kinds), the largest of"; \
	  echo "max(d, g, s, b) - min(d, g, s, b) over the case, sampled at every time point of the transient. sw_square_n, sw_net_pw and"; \
	  echo "sw_amp_pw as their extraction (device names X0... and the nets as Magic names them), the rest schematic with junction"; \
	  echo "areas and estimated wire loads; the level shifters as the kit's cells. Limit 1.95 V (design review R11, L1)."; echo; \
	  echo "The range bench's own figures in this run:"; echo; echo '```'; \
	  grep -E "^r11 ff_hot" build/r11/sim.txt || echo "(none: the run failed; see build/r11/sim.txt)"; echo '```'; echo; \
	  if [ $$status = 2 ]; then echo "**The check did not complete** (exit 2):"; echo; echo '```'; cat build/r11/read.txt build/r11/record.txt 2>/dev/null | head -40; echo '```'; \
	  else cat build/r11/record.txt; fi; } > runs/r11.md; \
	cat runs/r11.md; exit $$status

# signoff and pytest both run even when the other fails; make test fails if either does
test: build
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pytest || status=1; exit $$status

# every configuration in signoff/ (the locked limits files are included by them, not run)
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# pytest's exit 5 (no test collected) is a failure
pytest: venv
	$(PYTHON) -m pytest -q tests; code=$$?; \
	if [ $$code -eq 5 ]; then echo "pytest: no tests collected" >&2; exit 1; fi; exit $$code

clean:
	rm -rf build
