# sumwell: build, run and test.
#   make          the main job: both channels at typical on the ring (VPW, VNW, the equation, the ring)
#   make test     what .ci/run runs after installing: build, signoff run whole, pytest
#   make seq      the sequencer's netlist of kit cells (build/seq/sumwell_seq.spice)
#   make fit      the fit and its generated files (model/fitted.*, cells/sw_net_*.spice)
#   make crossings  each block's shortest bench at the specification's crossings (runs/crossings.md)
#   make ring-step  the spread bench at 5 ps and again at 2.5 ps, at 125 C (runs/ring_step.md)
SHELL := /bin/bash
PYTHON ?= python3
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG := signoff/sumwell.toml

.PHONY: main build seq fit plots test signoff pytest clean ring-step crossings
main: seq
	signoff sim $(CONFIG) main --corner tt --out build/main -j 1
	@grep -h -E "^(vpw_v|vnw_v|eqn_v|eqp_v|xn_mv|yp_mv|err_mv|ring_mhz) " build/main/spec/main/tt/run.log

build: seq

seq: build/seq/sumwell_seq.spice

build/seq/sumwell_seq.spice: rtl/sumwell_seq.sv flow/seq_synth.ys flow/seq_spice.py
	@mkdir -p build/seq
	sed "s#@KIT_LIB@#$(KIT_LIB)#g" flow/seq_synth.ys > build/seq/seq_synth.ys
	yosys -q -l build/seq/yosys.log -s build/seq/seq_synth.ys
	$(PYTHON) flow/seq_spice.py build/seq/sumwell_seq.json $(KIT_SPICE) $@

# the datasheet's transfer curves at each corner (doc/img/transfer_CORNER.png)
plots: seq
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) curves --corner $$corner --out build/curves_$$corner -j 1 >/dev/null && \
	  $(PYTHON) doc/plot_curves.py build/curves_$$corner/spec/curves/$$corner $$corner doc/img/transfer_$$corner.png || exit 1; \
	done

fit:
	$(PYTHON) model/fit.py

# The ring's time step shown converged (design review L9): benches/spread.py --halve at each
# sign-off corner's supplies and 125 C; the record keeps each run's figures, failures too.
ring-step: seq
	@{ echo "# Ring time step: 5 ps against 2.5 ps"; echo; \
	  echo "Written by \`make ring-step\` (Makefile) on $$(date -u +%Y-%m-%d): \`signoff sim benches/records.toml ring_step --corner C --at temp=125\`,"; \
	  echo "which runs benches/spread.py --halve: the six ring frequencies of the spread row at a 5 ps maximum step,"; \
	  echo "then again at 2.5 ps; step_change_pct is the largest change of any of them (at most 0.1 % holds the step converged)."; echo; \
	  for corner in tt ss_cold ff_hot; do \
	    echo "## $$corner"; echo; echo '```'; \
	    signoff sim benches/records.toml ring_step --corner $$corner --at temp=125 --out build/ring_step_$$corner -j 1 2>&1 | grep -E "^ring_step|error|rror" || echo "ring_step $$corner: no figures (the run failed)"; \
	    echo '```'; echo; \
	  done; } > runs/ring_step.md; cat runs/ring_step.md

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
pytest:
	$(PYTHON) -m pytest -q tests; code=$$?; \
	if [ $$code -eq 5 ]; then echo "pytest: no tests collected" >&2; exit 1; fi; exit $$code

clean:
	rm -rf build
