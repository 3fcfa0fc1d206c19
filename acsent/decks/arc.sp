* stimulus ${cell} ${pin} when ${when}
.include ${models}
${netlist}
.temp ${temp}
* itl1: FAx1's operating point from the nodesets took over ngspice's 100 iterations with every threshold raised
.option noinit method=gear chgtol=1e-16 itl1=1000 ${options}

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* side inputs at the sensitising state
${side_sources}

* input edge, set per point
v_pin ${pin} 0 pwl(0 0 1n 0)

xdut ${ports} ${cell}
* every output carries the same load, as signoff's benches load them
${loads}

* the charge drawn from the pin source, integrated by the simulator's own method at its own timepoints, so that
* the charge over a ramp converges with the figures and not with a finer step; 1 V on q_charge is 1 fC
f_charge 0 q_charge v_pin -1
c_charge q_charge 0 1f
r_charge q_charge 0 1e12

* the charge delivered by VDD, integrated the same way; the resistor holds the node at a fraction of a volt with the
* operating point's leakage, and the charge it takes over a window is added back from the waveform
f_supply 0 q_supply vdd -1
c_supply q_supply 0 1f
r_supply q_supply 0 1e9

* operating point from the switch-level state
${nodesets}
.end
