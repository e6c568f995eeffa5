# Worst setup and hold slack of the routed sequencer at one corner
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
