# Worst setup and hold slack of the routed logic at one Liberty corner, 5 % derate
read_liberty $::env(PIPE8_LIBERTY)
read_verilog $::env(PIPE8_RESULTS)/6_final.v
link_design pipe8_logic
read_sdc $::env(PIPE8_RESULTS)/6_final.sdc
read_spef $::env(PIPE8_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit
