# Scratch study of timed paths at SS and FF

Made by `python -m acsent.paths build/scratch/acsent_R_ss.lib build/scratch/acsent_R_ff.lib --build build --workers 8 --pending signoff/pending --designs adder4 control inverters_fanout4 nands_fanout4 mixed_fanout4 --study` at commit 81b206d-dirty.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice under truncation-error control (trtol=0.2) with a 2 ps step cap.

The libraries are scratch libraries under build/scratch, never released, which signoff/pending lists with the reason they are not written: the cells left out for another output's load, with their tables for equal loads on every output (equal_load) or in the kit's form with timing groups from the output port (kit_form), or a corner whose timed paths miss. Errors against ngspice are reported and not judged against the 10 % bound, and OpenSTA's warnings are listed instead of failing the run.

## acsent_R_ss adder4

build/mapping/acsent_R_ss/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 233.266 | 228.958 | 223.034 | +5.924 | +2.66 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 239.133 | 210.342 | 207.302 | +3.040 | +1.47 |
| 2 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 222.188 | 218.097 | 211.220 | +6.877 | +3.26 |
| 2 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 223.964 | 208.864 | 207.147 | +1.717 | +0.83 |
| 3 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 223.907 | 219.599 | 209.257 | +10.342 | +4.94 |
| 3 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 221.524 | 210.698 | 208.422 | +2.276 | +1.09 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 208.738 | 208.738 | 197.444 | +11.294 | +5.72 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 209.220 | 209.220 | 208.257 | +0.963 | +0.46 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 195.518 | 191.209 | 186.942 | +4.267 | +2.28 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 201.385 | 173.324 | 169.926 | +3.398 | +2.00 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.001 ps (rise min at _34_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss adder4 with SPEF

build/mapping/acsent_R_ss/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 684.892 | 684.811 | 652.640 | +32.171 | +4.93 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 671.062 | 647.808 | 629.601 | +18.207 | +2.89 |
| 2 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 679.315 | 679.315 | 646.138 | +33.177 | +5.13 |
| 2 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 665.485 | 658.651 | 645.880 | +12.771 | +1.98 |
| 3 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 635.269 | 635.188 | 586.080 | +49.108 | +8.38 |
| 3 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 657.013 | 626.696 | 608.889 | +17.807 | +2.92 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 629.692 | 629.692 | 579.578 | +50.114 | +8.65 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 651.436 | 637.539 | 625.161 | +12.378 | +1.98 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 548.218 | 548.138 | 523.708 | +24.430 | +4.66 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 534.389 | 509.891 | 493.471 | +16.420 | +3.33 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.002 ps (rise max at _41_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_ss/adder4-spef/adder4.spef, 37 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss control

build/mapping/acsent_R_ss/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 184.832 | 184.832 | 183.685 | +1.147 | +0.62 |
| 1 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 188.800 | 188.800 | 190.152 | -1.352 | -0.71 |
| 2 | up | rise | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 177.320 | 177.320 | 174.642 | +2.678 | +1.53 |
| 2 | up | fall | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 179.813 | 179.813 | 180.868 | -1.055 | -0.58 |
| 3 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 172.915 | 172.915 | 168.368 | +4.547 | +2.70 |
| 3 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 171.299 | 171.299 | 167.894 | +3.405 | +2.03 |
| 4 | up | rise | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 169.136 | 169.136 | 167.482 | +1.654 | +0.99 |
| 4 | up | fall | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 168.828 | 168.828 | 164.548 | +4.280 | +2.60 |
| 5 | count[0] | rise | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 169.034 | 169.034 | 167.428 | +1.606 | +0.96 |
| 5 | count[0] | fall | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 169.755 | 169.755 | 165.892 | +3.863 | +2.33 |

SDF written and read back with no warning: min and max arrivals at 102 pins, largest change 0.001 ps (rise min at _40_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss inverters_fanout4 from 10 ps

build/paths/acsent_R_ss/inverters_fanout4/inverters_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 191.184 | 191.184 | 211.054 | -19.870 | -9.41 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 196.066 | 196.066 | 216.854 | -20.788 | -9.59 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 183.489 | 183.489 | 203.444 | -19.955 | -9.81 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 188.515 | 188.515 | 209.238 | -20.723 | -9.90 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.657 | 179.657 | 196.698 | -17.041 | -8.66 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.991 | 184.991 | 201.438 | -16.447 | -8.16 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.657 | 179.657 | 196.698 | -17.041 | -8.66 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.991 | 184.991 | 201.438 | -16.447 | -8.16 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.657 | 179.657 | 196.698 | -17.041 | -8.66 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.991 | 184.991 | 201.438 | -16.447 | -8.16 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (rise min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss inverters_fanout4 from 150 ps

build/paths/acsent_R_ss/inverters_fanout4/inverters_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 237.556 | 237.556 | 252.321 | -14.765 | -5.85 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 242.479 | 242.479 | 257.447 | -14.968 | -5.81 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 229.861 | 229.861 | 244.722 | -14.861 | -6.07 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 234.928 | 234.928 | 249.833 | -14.905 | -5.97 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 226.029 | 226.029 | 237.975 | -11.946 | -5.02 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.404 | 231.404 | 242.037 | -10.633 | -4.39 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 226.029 | 226.029 | 237.975 | -11.946 | -5.02 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.404 | 231.404 | 242.037 | -10.633 | -4.39 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 226.029 | 226.029 | 237.975 | -11.946 | -5.02 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.404 | 231.404 | 242.037 | -10.633 | -4.39 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss nands_fanout4 from 10 ps

build/paths/acsent_R_ss/nands_fanout4/nands_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 300.528 | 300.528 | 333.291 | -32.763 | -9.83 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 288.545 | 288.545 | 315.598 | -27.053 | -8.57 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 290.030 | 290.030 | 324.243 | -34.213 | -10.55 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 278.925 | 278.925 | 306.976 | -28.051 | -9.14 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 279.448 | 279.448 | 306.556 | -27.108 | -8.84 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 271.759 | 271.759 | 293.910 | -22.151 | -7.54 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 279.448 | 279.448 | 306.556 | -27.108 | -8.84 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 271.759 | 271.759 | 293.910 | -22.151 | -7.54 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 279.448 | 279.448 | 306.556 | -27.108 | -8.84 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 271.759 | 271.759 | 293.910 | -22.151 | -7.54 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss nands_fanout4 from 150 ps

build/paths/acsent_R_ss/nands_fanout4/nands_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 346.949 | 346.949 | 373.650 | -26.701 | -7.15 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 335.286 | 335.286 | 358.209 | -22.923 | -6.40 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 336.451 | 336.451 | 364.611 | -28.160 | -7.72 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 325.666 | 325.666 | 349.592 | -23.926 | -6.84 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.869 | 325.869 | 346.923 | -21.054 | -6.07 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 318.501 | 318.501 | 336.452 | -17.951 | -5.34 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.869 | 325.869 | 346.923 | -21.054 | -6.07 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 318.501 | 318.501 | 336.452 | -17.951 | -5.34 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.869 | 325.869 | 346.923 | -21.054 | -6.07 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 318.501 | 318.501 | 336.452 | -17.951 | -5.34 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss mixed_fanout4 from 10 ps

build/paths/acsent_R_ss/mixed_fanout4/mixed_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 313.359 | 313.359 | 321.456 | -8.097 | -2.52 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 341.518 | 341.518 | 363.352 | -21.834 | -6.01 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 305.504 | 305.504 | 314.293 | -8.789 | -2.80 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 334.354 | 334.354 | 356.769 | -22.415 | -6.28 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 270.718 | 270.718 | 270.332 | +0.386 | +0.14 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 300.012 | 300.012 | 311.255 | -11.243 | -3.61 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 270.718 | 270.718 | 270.332 | +0.386 | +0.14 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 300.012 | 300.012 | 311.255 | -11.243 | -3.61 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 270.718 | 270.718 | 270.332 | +0.386 | +0.14 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 300.012 | 300.012 | 311.255 | -11.243 | -3.61 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ss mixed_fanout4 from 150 ps

build/paths/acsent_R_ss/mixed_fanout4/mixed_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 358.202 | 358.202 | 362.245 | -4.043 | -1.12 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 386.373 | 386.373 | 403.180 | -16.807 | -4.17 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 350.347 | 350.347 | 355.082 | -4.735 | -1.33 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 379.209 | 379.209 | 396.597 | -17.388 | -4.38 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 315.561 | 315.561 | 311.120 | +4.441 | +1.43 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 344.867 | 344.867 | 351.090 | -6.223 | -1.77 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 315.561 | 315.561 | 311.120 | +4.441 | +1.43 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 344.867 | 344.867 | 351.090 | -6.223 | -1.77 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 315.561 | 315.561 | 311.120 | +4.441 | +1.43 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 344.867 | 344.867 | 351.090 | -6.223 | -1.77 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff adder4

build/mapping/acsent_R_ff/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 111.494 | 106.960 | 102.616 | +4.344 | +4.23 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 113.390 | 103.795 | 99.447 | +4.348 | +4.37 |
| 2 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 109.193 | 102.534 | 97.514 | +5.020 | +5.15 |
| 2 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 105.281 | 103.073 | 99.224 | +3.849 | +3.88 |
| 3 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 105.850 | 102.167 | 96.331 | +5.836 | +6.06 |
| 3 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 105.046 | 103.271 | 99.583 | +3.688 | +3.70 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 97.741 | 97.741 | 91.232 | +6.509 | +7.13 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 102.549 | 102.549 | 99.356 | +3.193 | +3.21 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 93.376 | 89.348 | 86.212 | +3.136 | +3.64 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 95.777 | 85.677 | 81.716 | +3.961 | +4.85 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.002 ps (fall max at _45_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff adder4 with SPEF

build/mapping/acsent_R_ff/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 316.205 | 303.199 | 279.378 | +23.821 | +8.53 |
| 1 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 309.784 | 309.784 | 290.468 | +19.316 | +6.65 |
| 2 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 311.035 | 305.328 | 282.187 | +23.141 | +8.20 |
| 2 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 304.614 | 304.614 | 283.613 | +21.001 | +7.40 |
| 3 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 291.777 | 279.941 | 252.310 | +27.631 | +10.95 |
| 3 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 299.606 | 299.606 | 281.884 | +17.722 | +6.29 |
| 4 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 286.607 | 282.070 | 255.123 | +26.947 | +10.56 |
| 4 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 294.436 | 294.436 | 275.031 | +19.405 | +7.06 |
| 5 | a[1] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=1 cin=1 | 252.335 | 243.574 | 224.969 | +18.605 | +8.27 |
| 5 | a[1] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=1 cin=1 | 245.913 | 245.913 | 230.238 | +15.675 | +6.81 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.001 ps (fall max at _42_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_ff/adder4-spef/adder4.spef, 37 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff control

build/mapping/acsent_R_ff/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 90.631 | 90.631 | 86.680 | +3.951 | +4.56 |
| 1 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 93.221 | 93.221 | 90.349 | +2.872 | +3.18 |
| 2 | up | rise | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 85.524 | 85.524 | 80.913 | +4.611 | +5.70 |
| 2 | up | fall | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 88.702 | 88.702 | 85.665 | +3.037 | +3.55 |
| 3 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 84.109 | 84.109 | 79.147 | +4.962 | +6.27 |
| 3 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 86.066 | 86.066 | 80.500 | +5.566 | +6.91 |
| 4 | up | rise | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 83.969 | 83.969 | 79.392 | +4.577 | +5.77 |
| 4 | up | fall | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 82.703 | 82.703 | 77.318 | +5.385 | +6.97 |
| 5 | count[0] | rise | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 83.068 | 83.068 | 78.482 | +4.586 | +5.84 |
| 5 | count[0] | fall | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 83.477 | 83.477 | 78.231 | +5.246 | +6.71 |

SDF written and read back with no warning: min and max arrivals at 102 pins, largest change 0.002 ps (fall max at _51_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff inverters_fanout4 from 10 ps

build/paths/acsent_R_ff/inverters_fanout4/inverters_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 95.004 | 95.004 | 101.189 | -6.185 | -6.11 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 95.986 | 95.986 | 102.468 | -6.482 | -6.33 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 91.524 | 91.524 | 98.126 | -6.602 | -6.73 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 92.397 | 92.397 | 99.234 | -6.837 | -6.89 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 89.566 | 89.566 | 94.676 | -5.110 | -5.40 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 90.430 | 90.430 | 95.433 | -5.003 | -5.24 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 89.566 | 89.566 | 94.676 | -5.110 | -5.40 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 90.430 | 90.430 | 95.433 | -5.003 | -5.24 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 89.566 | 89.566 | 94.676 | -5.110 | -5.40 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 90.430 | 90.430 | 95.433 | -5.003 | -5.24 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (fall min at r7_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff inverters_fanout4 from 150 ps

build/paths/acsent_R_ff/inverters_fanout4/inverters_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.943 | 122.943 | 126.506 | -3.563 | -2.82 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 128.325 | 128.325 | 132.652 | -4.327 | -3.26 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 119.463 | 119.463 | 123.443 | -3.980 | -3.22 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 124.735 | 124.735 | 129.421 | -4.686 | -3.62 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 117.506 | 117.506 | 119.994 | -2.488 | -2.07 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.769 | 122.769 | 125.619 | -2.850 | -2.27 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 117.506 | 117.506 | 119.994 | -2.488 | -2.07 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.769 | 122.769 | 125.619 | -2.850 | -2.27 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 117.506 | 117.506 | 119.994 | -2.488 | -2.07 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.769 | 122.769 | 125.619 | -2.850 | -2.27 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (fall min at r7_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff nands_fanout4 from 10 ps

build/paths/acsent_R_ff/nands_fanout4/nands_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 147.941 | 147.941 | 160.551 | -12.610 | -7.85 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 138.450 | 138.450 | 147.855 | -9.405 | -6.36 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 143.521 | 143.521 | 157.042 | -13.521 | -8.61 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 133.907 | 133.907 | 144.109 | -10.202 | -7.08 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 137.796 | 137.796 | 148.148 | -10.352 | -6.99 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 130.118 | 130.118 | 137.918 | -7.800 | -5.66 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 137.796 | 137.796 | 148.148 | -10.352 | -6.99 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 130.118 | 130.118 | 137.918 | -7.800 | -5.66 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 137.796 | 137.796 | 148.148 | -10.352 | -6.99 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 130.118 | 130.118 | 137.918 | -7.800 | -5.66 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff nands_fanout4 from 150 ps

build/paths/acsent_R_ff/nands_fanout4/nands_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 179.382 | 179.382 | 188.651 | -9.269 | -4.91 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 172.884 | 172.884 | 181.347 | -8.463 | -4.67 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 174.963 | 174.963 | 185.148 | -10.185 | -5.50 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 168.341 | 168.341 | 177.600 | -9.259 | -5.21 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 169.238 | 169.238 | 176.249 | -7.011 | -3.98 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 164.551 | 164.551 | 171.387 | -6.836 | -3.99 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 169.238 | 169.238 | 176.249 | -7.011 | -3.98 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 164.551 | 164.551 | 171.387 | -6.836 | -3.99 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 169.238 | 169.238 | 176.249 | -7.011 | -3.98 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 164.551 | 164.551 | 171.387 | -6.836 | -3.99 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o2_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff mixed_fanout4 from 10 ps

build/paths/acsent_R_ff/mixed_fanout4/mixed_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 149.731 | 149.731 | 152.423 | -2.692 | -1.77 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 165.087 | 165.087 | 172.853 | -7.766 | -4.49 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 146.405 | 146.405 | 149.462 | -3.057 | -2.05 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 161.907 | 161.907 | 170.148 | -8.241 | -4.84 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 130.070 | 130.070 | 129.114 | +0.956 | +0.74 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 144.084 | 144.084 | 148.227 | -4.143 | -2.79 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 130.070 | 130.070 | 129.114 | +0.956 | +0.74 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 144.084 | 144.084 | 148.227 | -4.143 | -2.79 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 130.070 | 130.070 | 129.114 | +0.956 | +0.74 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 144.084 | 144.084 | 148.227 | -4.143 | -2.79 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o2_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_ff mixed_fanout4 from 150 ps

build/paths/acsent_R_ff/mixed_fanout4/mixed_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 176.850 | 176.850 | 177.395 | -0.545 | -0.31 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 197.108 | 197.108 | 202.500 | -5.392 | -2.66 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 173.524 | 173.524 | 174.434 | -0.910 | -0.52 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 193.929 | 193.929 | 199.791 | -5.862 | -2.93 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.189 | 157.189 | 154.084 | +3.105 | +2.01 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 176.106 | 176.106 | 177.869 | -1.763 | -0.99 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.189 | 157.189 | 154.084 | +3.105 | +2.01 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 176.106 | 176.106 | 177.869 | -1.763 | -0.99 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.189 | 157.189 | 154.084 | +3.105 | +2.01 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 176.106 | 176.106 | 177.869 | -1.763 | -0.99 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise max at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.
OpenSTA printed 0 warnings.

Largest error 10.95 % (acsent_R_ff adder4 with SPEF path 3, rise launch edge).

90 ngspice runs, 58502 timepoints, wall time 31 s.

DONE: every design timed and simulated, errors reported and not judged
