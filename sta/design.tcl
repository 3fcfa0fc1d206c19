# mapped design at the stated slew and load
foreach library $::env(ACSENT_LIB) {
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

# clock of a registered design
# the clock is propagated, so its pins see the port's own transition, and the other ports are timed against it
# with no external delay, so that every endpoint is constrained
if {[info exists ::env(ACSENT_CLOCK)]} {
  create_clock -name $::env(ACSENT_CLOCK) -period $::env(ACSENT_PERIOD) [get_ports $::env(ACSENT_CLOCK)]
  set_propagated_clock [all_clocks]
  set_input_delay 0 -clock [get_clocks $::env(ACSENT_CLOCK)] [all_inputs -no_clocks]
  set_output_delay 0 -clock [get_clocks $::env(ACSENT_CLOCK)] [all_outputs]
}
