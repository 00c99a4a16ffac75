# Worst setup and hold slack of the routed sequencer at one corner, with the flow's
# parasitics and the SDC's 5 % derate; one corner loaded at a time. Run by benches/flow.py
# in the flow's folder:  openroad -exit -no_init flow/slack.tcl
# (environment: RESULTS, the flow's results folder; LIB, the corner's Liberty file)
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
