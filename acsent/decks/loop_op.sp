* operating point of ${cell} from the start ${start}
.include ${models}
${netlist}
.temp ${temp}
.option noinit

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* inputs low, as the loop has none in its fan-in
${input_sources}

xdut ${ports} ${cell}

* starting values of the loop
${nodesets}
.end
