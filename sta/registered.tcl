# startpoints of a clocked design, then its worst paths from a register's clock pin to another register's data pin
source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] startpoints.tcl]

puts "acsent registers"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -group_path_count $::env(ACSENT_PATHS) -endpoint_path_count $::env(ACSENT_PATHS) -unique_paths_to_endpoint -fields {input_pins} -digits 3
