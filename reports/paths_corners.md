# Timed paths at SS and FF

Made by `python -m acsent.paths build/lib/acsent_R_ss.lib build/lib/acsent_R_ff.lib --build build --workers 6 --pending signoff/pending --designs adder4 control` at commit c9c1612.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

## acsent_R_ss adder4

build/mapping/acsent_R_ss/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 222.687 | 218.435 | 222.844 | -4.409 | -1.98 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 229.131 | 199.987 | 207.079 | -7.092 | -3.42 |
| 2 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 214.294 | 210.042 | 209.085 | +0.957 | +0.46 |
| 2 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 211.270 | 200.735 | 208.146 | -7.411 | -3.56 |
| 3 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.096 | 207.069 | 211.020 | -3.951 | -1.87 |
| 3 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.514 | 197.780 | 206.961 | -9.181 | -4.44 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 198.676 | 198.676 | 197.261 | +1.415 | +0.72 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 198.529 | 198.529 | 208.021 | -9.492 | -4.56 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 187.455 | 183.204 | 186.814 | -3.610 | -1.93 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 193.900 | 165.842 | 169.739 | -3.897 | -2.30 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.002 ps (fall max at _41_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_ss adder4 with SPEF

build/mapping/acsent_R_ss/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 673.296 | 673.258 | 652.558 | +20.700 | +3.17 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 660.100 | 636.433 | 629.494 | +6.939 | +1.10 |
| 2 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 667.157 | 667.157 | 646.070 | +21.087 | +3.26 |
| 2 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 653.960 | 646.472 | 645.801 | +0.671 | +0.10 |
| 3 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 624.709 | 624.670 | 586.027 | +38.643 | +6.59 |
| 3 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 645.854 | 615.815 | 608.765 | +7.050 | +1.16 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 618.569 | 618.569 | 579.540 | +39.029 | +6.73 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 639.714 | 625.854 | 625.066 | +0.788 | +0.13 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 539.369 | 539.330 | 523.652 | +15.678 | +2.99 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 526.172 | 501.659 | 493.379 | +8.280 | +1.68 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.004 ps (fall max at _42_/A), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_ss/adder4-spef/adder4.spef, 37 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_ss control

build/mapping/acsent_R_ss/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 173.181 | 173.181 | 183.462 | -10.281 | -5.60 |
| 1 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 176.483 | 176.483 | 189.975 | -13.492 | -7.10 |
| 2 | up | rise | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 165.866 | 165.866 | 174.493 | -8.627 | -4.94 |
| 2 | up | fall | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 167.390 | 167.390 | 180.660 | -13.270 | -7.35 |
| 3 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 163.025 | 163.025 | 168.197 | -5.172 | -3.07 |
| 3 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 160.623 | 160.623 | 167.706 | -7.083 | -4.22 |
| 4 | up | rise | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 156.908 | 156.908 | 167.220 | -10.312 | -6.17 |
| 4 | up | fall | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 156.405 | 156.405 | 164.421 | -8.016 | -4.88 |
| 5 | count[0] | rise | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 156.824 | 156.824 | 167.122 | -10.298 | -6.16 |
| 5 | count[0] | fall | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 157.365 | 157.365 | 165.767 | -8.402 | -5.07 |

SDF written and read back with no warning: min and max arrivals at 102 pins, largest change 0.002 ps (fall max at _51_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

## acsent_R_ff adder4

build/mapping/acsent_R_ff/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 106.876 | 102.559 | 102.585 | -0.026 | -0.03 |
| 1 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 109.237 | 99.205 | 99.379 | -0.174 | -0.18 |
| 2 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 104.226 | 97.946 | 97.490 | +0.456 | +0.47 |
| 2 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 100.965 | 98.136 | 99.192 | -1.056 | -1.06 |
| 3 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 101.892 | 98.233 | 96.326 | +1.907 | +1.98 |
| 3 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 100.828 | 98.882 | 99.501 | -0.619 | -0.62 |
| 4 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.620 | 93.620 | 91.230 | +2.390 | +2.62 |
| 4 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 97.813 | 97.813 | 99.312 | -1.499 | -1.51 |
| 5 | a[0] | rise | sum[2] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 90.040 | 85.955 | 86.191 | -0.236 | -0.27 |
| 5 | a[0] | fall | sum[2] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=0 b[1]=1 b[0]=0 cin=1 | 92.633 | 82.369 | 81.664 | +0.705 | +0.86 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.001 ps (rise max at _36_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_ff adder4 with SPEF

build/mapping/acsent_R_ff/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 310.371 | 297.634 | 279.163 | +18.471 | +6.62 |
| 1 | a[0] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 303.950 | 303.950 | 290.198 | +13.752 | +4.74 |
| 2 | a[0] | rise | sum[3] rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 305.590 | 299.976 | 281.987 | +17.989 | +6.38 |
| 2 | a[0] | fall | sum[3] fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 299.169 | 299.169 | 283.284 | +15.885 | +5.61 |
| 3 | b[0] | rise | cout rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 286.181 | 274.898 | 252.131 | +22.767 | +9.03 |
| 3 | b[0] | fall | cout fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 294.082 | 294.082 | 281.651 | +12.431 | +4.41 |
| 4 | b[0] | rise | sum[3] rise | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 281.400 | 277.240 | 254.955 | +22.285 | +8.74 |
| 4 | b[0] | fall | sum[3] fall | XNOR2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 289.301 | 289.301 | 274.739 | +14.562 | +5.30 |
| 5 | a[1] | rise | cout rise | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=1 cin=1 | 248.000 | 239.199 | 224.801 | +14.398 | +6.40 |
| 5 | a[1] | fall | cout fall | INVx1 A, XNOR2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=1 cin=1 | 241.579 | 241.579 | 230.015 | +11.564 | +5.03 |

SDF written and read back with no warning: min and max arrivals at 81 pins, largest change 0.003 ps (fall max at sum[2]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_ff/adder4-spef/adder4.spef, 37 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_ff control

build/mapping/acsent_R_ff/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 85.737 | 85.737 | 86.674 | -0.937 | -1.08 |
| 1 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 87.785 | 87.785 | 90.346 | -2.561 | -2.83 |
| 2 | up | rise | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 80.734 | 80.734 | 80.926 | -0.192 | -0.24 |
| 2 | up | fall | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 count[0]=0 enable=1 clear=0 | 83.176 | 83.176 | 85.649 | -2.473 | -2.89 |
| 3 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 79.903 | 79.903 | 79.147 | +0.756 | +0.96 |
| 3 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 81.455 | 81.455 | 80.474 | +0.981 | +1.22 |
| 4 | up | rise | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 78.604 | 78.604 | 79.385 | -0.781 | -0.98 |
| 4 | up | fall | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 count[0]=1 enable=1 clear=0 | 77.545 | 77.545 | 77.310 | +0.235 | +0.30 |
| 5 | count[0] | rise | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 77.717 | 77.717 | 78.457 | -0.740 | -0.94 |
| 5 | count[0] | fall | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=1 enable=1 up=1 clear=0 | 78.357 | 78.357 | 78.227 | +0.130 | +0.17 |

SDF written and read back with no warning: min and max arrivals at 102 pins, largest change 0.001 ps (fall max at _47_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

Largest error 9.03 % (acsent_R_ff adder4 with SPEF path 3, rise launch edge).

30 ngspice runs, 57496 timepoints, wall time 59 s.

PASS: every path and launch edge within 10 % of ngspice, every startpoint a port, every SDF read back unchanged
