* timed path ${design}, input edge into ${input}
.include ${models}
${netlists}
.temp ${temp}
.option noinit method=gear chgtol=1e-16

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* side inputs at the sensitising state
${side_sources}

* input edge, rising then falling
v_in ${input} 0 pwl(${ramp})

${instances}
c_load ${output} 0 ${load}
.end
