# startpoints and worst paths of a design, then its SDF written and read back
source [file join [file dirname [info script]] design.tcl]

# startpoints of every endpoint
# a path from a cell pin need not be the worst to its endpoint, so get_fanin lists every startpoint of the fan-in
# cone, and the worst path's own is printed to check that the two agree
puts "acsent startpoints"
set endpoints [sta::endpoints]
puts "endpoints [llength $endpoints]"
foreach path_end [find_timing_paths -unconstrained -path_delay max -group_path_count [llength $endpoints] -endpoint_path_count 1] {
  set worst([get_full_name [get_property $path_end endpoint]]) [get_full_name [get_property $path_end startpoint]]
}
foreach endpoint $endpoints {
  set name [get_full_name $endpoint]
  if {[info exists worst($name)]} {
    puts "endpoint $name worst $worst($name)"
  } else {
    puts "endpoint $name"
  }
  foreach start [get_fanin -to $endpoint -flat -startpoints_only] {
    puts "start [get_full_name $start] [expr {[get_property $start is_port] ? "port" : "pin"}]"
  }
}

# worst paths, one for each pin sequence
puts "acsent worst"
report_checks -path_delay max -unconstrained -group_path_count $::env(ACSENT_PATHS) -endpoint_path_count $::env(ACSENT_PATHS) -unique_paths_to_endpoint -fields {input_pins} -digits 3

# arrivals at every pin, before and after the SDF round trip
proc report_arrivals {when} {
  foreach pin [concat [get_pins */*] [all_outputs]] {
    puts "acsent arrival $when [get_full_name $pin]"
    report_arrival -digits 3 $pin
  }
}

report_arrivals before
write_sdf -digits 3 -no_timestamp $::env(ACSENT_SDF)
read_sdf $::env(ACSENT_SDF)
report_arrivals after
