# sumwell_seq through the kit's stock OpenROAD flow (ORFS, platform sky130hd).
# Run by benches/flow.py: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>, in build/flow.
export DESIGN_NAME = sumwell_seq
export DESIGN_NICKNAME = sumwell_seq
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SUMWELL_ROOT)/rtl/sumwell_seq.sv
export SDC_FILE      = $(SUMWELL_ROOT)/flow/constraint.sdc

# The sequencer runs from VDDL = 1.4 V: time it at the kit's 1.40 V slow corner
# (ss, 100 C) and its lowest-voltage fast corner (ff, -40 C, 1.56 V).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# about 60 cells: a small die
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK = 0
