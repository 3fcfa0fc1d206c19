# timed path through the first cells, side inputs held at one sensitising state
read_liberty $::env(ACSENT_LIB)
read_verilog sta/chain.v
link_design chain

set_case_analysis 1 [get_ports b]
set_case_analysis 0 [get_ports a2]
set_case_analysis 1 [get_ports b1]
set_case_analysis 1 [get_ports b2]
set_input_transition $::env(ACSENT_SLEW) [get_ports in]
set_load $::env(ACSENT_LOAD) [get_ports out]

report_checks -rise_from [get_ports in] -to [get_ports out] -path_delay max -unconstrained -digits 3
report_checks -fall_from [get_ports in] -to [get_ports out] -path_delay max -unconstrained -digits 3

# SDF out and back in
write_sdf -digits 3 $::env(ACSENT_SDF)
read_sdf $::env(ACSENT_SDF)
report_checks -rise_from [get_ports in] -to [get_ports out] -path_delay max -unconstrained -digits 3
