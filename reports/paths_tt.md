# Timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 2 --pending signoff/pending` at commit 70ac4de.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

## acsent_R_tt chain

build/paths/acsent_R_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 68.323 | 67.287 | 68.873 | -1.586 | -2.30 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 70.550 | 70.383 | 70.090 | +0.293 | +0.42 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 63.259 | 63.092 | 63.961 | -0.869 | -1.36 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 62.300 | 61.263 | 62.940 | -1.677 | -2.66 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 52.002 | 52.002 | 53.907 | -1.905 | -3.53 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 56.139 | 55.444 | 57.740 | -2.296 | -3.98 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 52.517 | 52.517 | 54.664 | -2.147 | -3.93 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 55.649 | 54.940 | 57.252 | -2.312 | -4.04 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 52.268 | 51.179 | 52.276 | -1.097 | -2.10 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 54.119 | 53.949 | 54.657 | -0.708 | -1.30 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at out), bound 0.01 ps.

## acsent_R_tt fax1_chain

build/paths/acsent_R_tt/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | co rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 125.486 | 122.578 | 131.265 | -8.687 | -6.62 |
| 1 | b[0] | fall | co fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 126.266 | 123.547 | 132.894 | -9.347 | -7.03 |
| 2 | a[0] | rise | co rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 124.233 | 122.854 | 130.973 | -8.119 | -6.20 |
| 2 | a[0] | fall | co fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 124.693 | 121.807 | 131.164 | -9.357 | -7.13 |
| 3 | ci | rise | co rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 123.927 | 121.235 | 130.167 | -8.932 | -6.86 |
| 3 | ci | fall | co fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 124.304 | 121.585 | 130.570 | -8.985 | -6.88 |
| 4 | b[1] | rise | co fall | FAx1 B, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 92.887 | 90.008 | 95.911 | -5.903 | -6.15 |
| 4 | b[1] | fall | co rise | FAx1 B, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 101.268 | 99.890 | 106.058 | -6.168 | -5.82 |
| 5 | a[1] | rise | co fall | FAx1 A, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 91.634 | 90.285 | 95.639 | -5.354 | -5.60 |
| 5 | a[1] | fall | co rise | FAx1 A, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 99.695 | 98.150 | 104.328 | -6.178 | -5.92 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.000 ps, bound 0.01 ps.
Left out of the Liberty, as signoff/pending lists: FAx1_ASAP7_75t_R A, B and CI to SN.

## acsent_R_tt fax1_chain with SPEF

build/paths/acsent_R_tt/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | co rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 211.184 | 207.949 | 215.241 | -7.292 | -3.39 |
| 1 | b[0] | fall | co fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 214.499 | 211.706 | 219.153 | -7.447 | -3.40 |
| 2 | a[0] | rise | co rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 209.620 | 208.218 | 215.183 | -6.965 | -3.24 |
| 2 | a[0] | fall | co fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 212.706 | 209.575 | 217.152 | -7.577 | -3.49 |
| 3 | ci | rise | co rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 209.375 | 206.632 | 213.995 | -7.363 | -3.44 |
| 3 | ci | fall | co fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 212.300 | 209.503 | 216.939 | -7.436 | -3.43 |
| 4 | b[1] | rise | co fall | FAx1 B, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 155.079 | 151.838 | 155.834 | -3.996 | -2.56 |
| 4 | b[1] | fall | co rise | FAx1 B, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 167.229 | 165.836 | 169.873 | -4.037 | -2.38 |
| 5 | a[1] | rise | co fall | FAx1 A, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 153.515 | 152.107 | 155.800 | -3.693 | -2.37 |
| 5 | a[1] | fall | co rise | FAx1 A, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 165.436 | 163.705 | 167.874 | -4.169 | -2.48 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise min at co), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Left out of the Liberty, as signoff/pending lists: FAx1_ASAP7_75t_R A, B and CI to SN.

## acsent_R_tt adder4

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 121.901 | 116.027 | 118.577 | -2.550 | -2.15 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 120.118 | 115.945 | 115.283 | +0.662 | +0.57 |
| 2 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 120.547 | 114.018 | 116.534 | -2.516 | -2.16 |
| 2 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 118.322 | 116.348 | 115.093 | +1.255 | +1.09 |
| 3 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 119.960 | 114.086 | 116.533 | -2.447 | -2.10 |
| 3 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 117.671 | 114.321 | 113.725 | +0.596 | +0.52 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 118.551 | 117.586 | 120.815 | -3.229 | -2.67 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 119.689 | 117.468 | 117.807 | -0.339 | -0.29 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 117.197 | 115.577 | 118.771 | -3.194 | -2.69 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 117.893 | 117.872 | 117.619 | +0.253 | +0.22 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _25_/Y), bound 0.01 ps.

## acsent_R_tt adder4 with SPEF

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 274.028 | 272.510 | 263.649 | +8.861 | +3.36 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 281.346 | 279.016 | 267.289 | +11.727 | +4.39 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 272.843 | 270.955 | 261.017 | +9.938 | +3.81 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 279.621 | 277.301 | 264.201 | +13.100 | +4.96 |
| 3 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 272.184 | 269.804 | 261.065 | +8.739 | +3.35 |
| 3 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 279.119 | 279.080 | 266.904 | +12.176 | +4.56 |
| 4 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 271.853 | 270.326 | 261.454 | +8.872 | +3.39 |
| 4 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 278.543 | 277.379 | 265.706 | +11.673 | +4.39 |
| 5 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 271.000 | 268.249 | 258.433 | +9.816 | +3.80 |
| 5 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 277.395 | 277.366 | 263.815 | +13.551 | +5.14 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.002 ps (rise max at sum[0]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_R_tt control

build/mapping/acsent_R_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 113.257 | 113.257 | 116.324 | -3.067 | -2.64 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 115.985 | 115.985 | 118.192 | -2.207 | -1.87 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 107.732 | 107.732 | 109.595 | -1.863 | -1.70 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 110.177 | 110.177 | 112.147 | -1.970 | -1.76 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 103.954 | 103.954 | 106.539 | -2.585 | -2.43 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 102.527 | 102.527 | 106.803 | -4.276 | -4.00 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 103.468 | 103.468 | 106.041 | -2.573 | -2.43 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 103.336 | 103.336 | 107.855 | -4.519 | -4.19 |
| 5 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 98.919 | 98.919 | 102.782 | -3.863 | -3.76 |
| 5 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 101.498 | 101.498 | 107.003 | -5.505 | -5.14 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _47_/Y), bound 0.01 ps.

## acsent_L_tt chain

build/paths/acsent_L_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 55.230 | 54.350 | 54.562 | -0.212 | -0.39 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 57.083 | 56.726 | 55.586 | +1.140 | +2.05 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 51.073 | 50.715 | 50.564 | +0.151 | +0.30 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 50.623 | 49.743 | 50.335 | -0.592 | -1.18 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 41.369 | 41.369 | 42.358 | -0.989 | -2.34 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 45.920 | 45.554 | 46.596 | -1.042 | -2.24 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 41.855 | 41.855 | 43.078 | -1.223 | -2.84 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 45.048 | 44.676 | 45.727 | -1.051 | -2.30 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 42.242 | 41.212 | 41.673 | -0.461 | -1.11 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 44.425 | 44.049 | 43.947 | +0.102 | +0.23 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at out), bound 0.01 ps.

## acsent_L_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_L, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_L/tt/present: left out of CI's libraries for time: in .ci/run at e0326a4 on two cores (39 minutes) the R library took 13.0 minutes with FAx1 against 5.0 for L and for SL without it, so FAx1 in L and SL would take CI to about 58 of its 60 minutes (doc/design_review.rst, DR14); built outside CI with the measurement of 945933a, the L and SL libraries with FAx1 passed signoff's arcs check, 1064 of 1064 items).


## acsent_L_tt adder4

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 96.687 | 91.625 | 92.897 | -1.272 | -1.37 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 93.702 | 90.545 | 89.740 | +0.805 | +0.90 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 95.129 | 90.067 | 91.252 | -1.185 | -1.30 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 91.787 | 89.754 | 88.942 | +0.812 | +0.91 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 94.958 | 89.381 | 90.644 | -1.263 | -1.39 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 91.930 | 90.744 | 89.732 | +1.012 | +1.13 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.647 | 92.842 | 94.592 | -1.750 | -1.85 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.703 | 91.732 | 91.795 | -0.063 | -0.07 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.918 | 90.598 | 92.339 | -1.741 | -1.89 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.931 | 91.931 | 91.788 | +0.143 | +0.16 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _24_/Y), bound 0.01 ps.

## acsent_L_tt adder4 with SPEF

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 213.216 | 212.298 | 203.823 | +8.475 | +4.16 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 215.985 | 213.640 | 204.251 | +9.389 | +4.60 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 213.232 | 211.147 | 201.887 | +9.260 | +4.59 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 214.809 | 212.472 | 201.827 | +10.645 | +5.27 |
| 3 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.432 | 210.502 | 201.950 | +8.552 | +4.23 |
| 3 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.711 | 212.952 | 203.398 | +9.554 | +4.70 |
| 4 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 210.759 | 209.194 | 201.117 | +8.077 | +4.02 |
| 4 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 213.600 | 213.561 | 204.103 | +9.458 | +4.63 |
| 5 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.447 | 209.352 | 200.014 | +9.338 | +4.67 |
| 5 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 212.535 | 211.785 | 200.974 | +10.811 | +5.38 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _18_/C), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_L_tt control

build/mapping/acsent_L_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 92.608 | 92.608 | 91.474 | +1.134 | +1.24 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 94.130 | 94.130 | 92.662 | +1.468 | +1.58 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 87.449 | 87.449 | 85.407 | +2.042 | +2.39 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 89.338 | 89.338 | 87.611 | +1.727 | +1.97 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 84.670 | 84.670 | 83.247 | +1.423 | +1.71 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 84.773 | 84.773 | 84.142 | +0.631 | +0.75 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 83.693 | 83.693 | 82.248 | +1.445 | +1.76 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 85.532 | 85.532 | 85.109 | +0.423 | +0.50 |
| 5 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 81.708 | 81.708 | 81.009 | +0.699 | +0.86 |
| 5 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 83.656 | 83.656 | 84.353 | -0.697 | -0.83 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _64_/Y), bound 0.01 ps.

## acsent_SL_tt chain

build/paths/acsent_SL_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 47.255 | 46.469 | 45.896 | +0.573 | +1.25 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 48.575 | 48.042 | 46.775 | +1.267 | +2.71 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.439 | 42.906 | 42.296 | +0.610 | +1.44 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.553 | 42.767 | 42.662 | +0.105 | +0.25 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 34.865 | 34.865 | 35.334 | -0.469 | -1.33 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 39.558 | 39.397 | 39.807 | -0.410 | -1.03 |
| 4 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 36.067 | 35.109 | 35.178 | -0.069 | -0.20 |
| 4 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 38.425 | 37.809 | 37.419 | +0.390 | +1.04 |
| 5 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 35.325 | 35.325 | 36.018 | -0.693 | -1.92 |
| 5 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 38.349 | 38.176 | 38.638 | -0.462 | -1.20 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at out), bound 0.01 ps.

## acsent_SL_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_SL, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_SL/tt/present: left out of CI's libraries for time: in .ci/run at e0326a4 on two cores (39 minutes) the R library took 13.0 minutes with FAx1 against 5.0 for L and for SL without it, so FAx1 in L and SL would take CI to about 58 of its 60 minutes (doc/design_review.rst, DR14); built outside CI with the measurement of 945933a, the L and SL libraries with FAx1 passed signoff's arcs check, 1064 of 1064 items).


## acsent_SL_tt adder4

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 81.650 | 76.680 | 77.206 | -0.526 | -0.68 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 77.522 | 74.702 | 74.264 | +0.438 | +0.59 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 80.297 | 75.327 | 75.773 | -0.446 | -0.59 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 75.940 | 74.573 | 74.141 | +0.432 | +0.58 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 79.473 | 74.157 | 74.688 | -0.531 | -0.71 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 75.544 | 74.672 | 74.177 | +0.495 | +0.67 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 78.158 | 77.630 | 78.527 | -0.897 | -1.14 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 77.578 | 75.615 | 76.052 | -0.437 | -0.57 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 76.805 | 76.277 | 77.094 | -0.817 | -1.06 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 75.996 | 75.486 | 75.930 | -0.444 | -0.58 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall min at _23_/Y), bound 0.01 ps.

## acsent_SL_tt adder4 with SPEF

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 179.760 | 176.202 | 167.902 | +8.300 | +4.94 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 177.031 | 174.461 | 166.257 | +8.204 | +4.93 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 178.187 | 174.620 | 166.210 | +8.410 | +5.06 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.079 | 174.581 | 166.003 | +8.578 | +5.17 |
| 3 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.632 | 177.045 | 169.421 | +7.624 | +4.50 |
| 3 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.881 | 175.302 | 168.344 | +6.958 | +4.13 |
| 4 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 176.699 | 172.684 | 165.038 | +7.646 | +4.63 |
| 4 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 174.278 | 174.237 | 166.106 | +8.131 | +4.89 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 176.060 | 175.463 | 167.729 | +7.734 | +4.61 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.929 | 175.422 | 168.090 | +7.332 | +4.36 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _16_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_SL_tt control

build/mapping/acsent_SL_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 79.909 | 79.909 | 76.928 | +2.981 | +3.88 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 80.655 | 80.655 | 77.708 | +2.947 | +3.79 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 75.117 | 75.117 | 71.454 | +3.663 | +5.13 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 76.857 | 76.857 | 73.420 | +3.437 | +4.68 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 72.909 | 72.909 | 69.849 | +3.060 | +4.38 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 73.793 | 73.793 | 71.015 | +2.778 | +3.91 |
| 4 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 70.669 | 70.669 | 68.037 | +2.632 | +3.87 |
| 4 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 72.562 | 72.562 | 70.901 | +1.661 | +2.34 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 71.880 | 71.880 | 68.680 | +3.200 | +4.66 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 72.613 | 72.613 | 70.473 | +2.140 | +3.04 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.001 ps (rise max at _47_/Y), bound 0.01 ps.

Largest error 7.13 % (acsent_R_tt fax1_chain path 2, fall launch edge).

70 ngspice runs, 76650 timepoints, wall time 202 s.

PASS: every path and launch edge within 10 % of ngspice, every SDF read back unchanged, with acsent_L_tt fax1_chain, acsent_SL_tt fax1_chain not timed as signoff/pending lists
