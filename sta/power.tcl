# power of a design at the stated slew and load, from a stated activity on the inputs or from a VCD of every pin
foreach library $::env(ACSENT_LIBS) {
  read_liberty $library
}
read_verilog $::env(ACSENT_NETLIST)
link_design $::env(ACSENT_TOP)
if {[info exists ::env(ACSENT_SPEF)]} {
  read_spef $::env(ACSENT_SPEF)
}

# ports
set_input_transition $::env(ACSENT_SLEW) [all_inputs]
set_load $::env(ACSENT_LOAD) [all_outputs]

# activity
# read_vcd and set_power_activity -clock both need a clock, so a virtual one of the stated period is made
create_clock -name activity -period $::env(ACSENT_PERIOD)
if {[info exists ::env(ACSENT_VCD)]} {
  puts "acsent activity"
  read_vcd -scope $::env(ACSENT_TOP) $::env(ACSENT_VCD)
  report_activity_annotation
} else {
  set_power_activity -input_ports [all_inputs] -activity 2 -duty 0.5 -clock [get_clocks activity]
}

puts "acsent power"
report_power -digits 6
puts "acsent instances"
report_power -instances [get_cells *] -digits 6
