# startpoints of every endpoint
# a path from a cell pin need not be the worst to its endpoint, so get_fanin lists every startpoint of the fan-in
# cone, and the worst path's own is printed to check that the two agree
# with a clock, only constrained paths count, an endpoint that none reaches is printed as unconstrained, and a
# start on a register is printed with the output it launches and the clock that launches it
puts "acsent startpoints"
set endpoints [sta::endpoints]
set clocked [llength [all_clocks]]
set registers {}
foreach register [all_registers -cells] {
  lappend registers [get_full_name $register]
}
set constraint [expr {$clocked ? {} : {-unconstrained}}]
puts "endpoints [llength $endpoints]"
foreach path_end [find_timing_paths {*}$constraint -path_delay max -group_path_count [llength $endpoints] -endpoint_path_count 1] {
  set worst([get_full_name [get_property $path_end endpoint]]) [get_full_name [get_property $path_end startpoint]]
}
foreach endpoint $endpoints {
  set name [get_full_name $endpoint]
  if {[info exists worst($name)]} {
    puts "endpoint $name worst $worst($name)"
  } elseif {$clocked} {
    puts "endpoint $name unconstrained"
  } else {
    puts "endpoint $name"
  }
  foreach start [get_fanin -to $endpoint -flat -startpoints_only] {
    set start_name [get_full_name $start]
    if {[get_property $start is_port]} {
      puts "start $start_name port"
    } elseif {[lsearch -exact $registers [get_full_name [get_cells -of_objects $start]]] < 0} {
      puts "start $start_name pin"
    } else {
      set launch ""
      foreach path_end [find_timing_paths -from $start -to $endpoint -unconstrained -path_delay max] {
        set launch " [get_full_name [get_property $path_end startpoint]]"
        set clock [get_property $path_end startpoint_clock]
        if {$clock ne "" && $clock ne "NULL"} {
          append launch " clock [get_full_name $clock]"
        }
      }
      puts "start $start_name register$launch"
    }
  }
}
