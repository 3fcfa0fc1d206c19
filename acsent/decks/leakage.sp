* leakage ${cell} when ${when}
.include ${models}
${netlist}
.temp ${temp}
.option noinit method=gear chgtol=1e-16 itl1=1000 ${options}

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* inputs at the state
${input_sources}

xdut ${ports} ${cell}

* operating point from the switch-level state
${nodesets}
.end
