# Timing of the routed logic at one corner

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design kriq_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# constraints left open
check_setup -verbose

# worst paths and slacks
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
