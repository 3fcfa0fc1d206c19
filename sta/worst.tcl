# startpoints and worst paths of a design, then its SDF written and read back
source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] startpoints.tcl]

# worst paths, one for each pin sequence
puts "acsent worst"
report_checks -path_delay max -unconstrained -group_path_count $::env(ACSENT_PATHS) -endpoint_path_count $::env(ACSENT_PATHS) -unique_paths_to_endpoint -fields {input_pins} -digits 3

# arrivals at every pin, before and after the SDF round trip; a pin held by a tied net has none
proc report_arrivals {when} {
  set pins {}
  foreach pin [get_pins */*] {
    if {[sta::pin_sim_logic_value $pin] ni {0 1}} {
      lappend pins $pin
    }
  }
  foreach pin [concat $pins [all_outputs]] {
    puts "acsent arrival $when [get_full_name $pin]"
    report_arrival -digits 3 $pin
  }
}

report_arrivals before
write_sdf -digits 3 -no_timestamp $::env(ACSENT_SDF)
read_sdf $::env(ACSENT_SDF)
report_arrivals after
