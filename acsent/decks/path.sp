* timed path ${design}, ${launch} to ${output}
.include ${models}
${netlists}
.temp ${temp}
.option noinit method=gear chgtol=1e-16 trtol=0.2

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* side inputs at the sensitising state, or set by the run
${side_sources}

* launch edge or clock, set by the run
v_launch ${launch_node} 0 pwl(0 0 1n 0)

* mapped netlist, registers included
${instances}

* lumped wires
${wires}

* output loads
${loads}

* operating point from the switch-level state
${nodesets}
.end
