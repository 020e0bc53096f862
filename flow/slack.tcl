# Worst setup and hold slack of the routed logic at one corner, with the 5 % derate

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design cal
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
