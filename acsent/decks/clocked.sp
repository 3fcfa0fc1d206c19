* clocked ${cell} from ${start}
.include ${models}
${netlist}
.temp ${temp}
.option noinit method=gear chgtol=1e-16 itl1=1000 ${options}

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* inputs, the clock and data edges set per run
${input_sources}

xdut ${ports} ${cell}
* every output carries the same load
${loads}

* the charge drawn from each input source and from VDD, integrated as decks/arc.sp does; 1 V is 1 fC
${charges}
f_supply 0 q_supply vdd -1
c_supply q_supply 0 1f
r_supply q_supply 0 1e9

* the stored state from switch level, held through the operating point
${conditions}
.end
