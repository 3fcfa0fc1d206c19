* supply power of ${design}
.include ${models}
${netlists}
.temp ${temp}
.option noinit method=gear chgtol=1e-16 trtol=0.2

* supplies
vdd VDD 0 ${vdd}
vss VSS 0 0

* input vectors, each edge a straight ramp
${sources}

* netlist
${instances}

* lumped wires
${wires}

* output loads
${loads}

* charge delivered by VDD, integrated by the simulator; 1 V on q_supply is 1 pC, and the charge that the resistor
* drains over the window is added back from the waveform
f_supply 0 q_supply vdd -1
c_supply q_supply 0 1p
r_supply q_supply 0 1e9

* operating point from the switch-level state of the first vector
${nodesets}
.end
