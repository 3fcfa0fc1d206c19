* arc transient ${cell} ${pin} to ${output} when ${when}
.include ${models}
${netlist}
.temp ${temp}
.option noinit method=gear chgtol=1e-16 ${options}

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* side inputs at the sensitising state
${side_sources}

* input edge, set per point
v_pin ${pin} 0 pwl(0 0 1n 0)

xdut ${ports} ${cell}
c_load ${output} 0 1f
* every other output carries the same load, as signoff's benches load them
${other_loads}

* operating point from the switch-level state
${nodesets}
.end
