# Timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 6` at commit 4ce121b.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

## acsent_R_tt chain

build/paths/acsent_R_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 68.321 | 67.284 | 68.873 | -1.589 | -2.31 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 70.557 | 70.390 | 70.090 | +0.300 | +0.43 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 63.266 | 63.099 | 63.961 | -0.862 | -1.35 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 62.299 | 61.263 | 62.940 | -1.677 | -2.66 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 52.002 | 52.002 | 53.907 | -1.905 | -3.53 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 56.139 | 55.444 | 57.740 | -2.296 | -3.98 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 52.517 | 52.517 | 54.664 | -2.147 | -3.93 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 55.648 | 54.940 | 57.252 | -2.312 | -4.04 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 52.268 | 51.179 | 52.276 | -1.097 | -2.10 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 54.119 | 53.949 | 54.657 | -0.708 | -1.30 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at u3/Y), bound 0.01 ps.

## acsent_R_tt adder4

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 121.970 | 116.093 | 118.577 | -2.484 | -2.10 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 120.153 | 115.980 | 115.283 | +0.697 | +0.60 |
| 2 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 120.615 | 114.083 | 116.534 | -2.451 | -2.10 |
| 2 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 118.357 | 116.383 | 115.093 | +1.290 | +1.12 |
| 3 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 120.028 | 114.151 | 116.533 | -2.382 | -2.04 |
| 3 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 117.706 | 114.356 | 113.726 | +0.630 | +0.55 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 118.618 | 117.652 | 120.815 | -3.163 | -2.62 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 119.724 | 117.503 | 117.808 | -0.305 | -0.26 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 117.263 | 115.642 | 118.771 | -3.129 | -2.63 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 117.928 | 117.907 | 117.619 | +0.288 | +0.24 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise min at _22_/Y), bound 0.01 ps.

## acsent_R_tt adder4 with SPEF

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 274.100 | 272.586 | 263.649 | +8.937 | +3.39 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 281.384 | 279.054 | 267.289 | +11.765 | +4.40 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 272.914 | 271.031 | 261.017 | +10.014 | +3.84 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 279.659 | 277.339 | 264.202 | +13.137 | +4.97 |
| 3 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 272.256 | 269.880 | 261.065 | +8.815 | +3.38 |
| 3 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 279.164 | 279.125 | 266.904 | +12.221 | +4.58 |
| 4 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 271.925 | 270.402 | 261.454 | +8.948 | +3.42 |
| 4 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 278.582 | 277.418 | 265.706 | +11.712 | +4.41 |
| 5 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 271.071 | 268.325 | 258.433 | +9.892 | +3.83 |
| 5 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 277.439 | 277.410 | 263.815 | +13.595 | +5.15 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.002 ps (rise max at sum[0]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_R_tt control

build/mapping/acsent_R_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 113.241 | 113.241 | 116.324 | -3.083 | -2.65 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 115.971 | 115.971 | 118.192 | -2.221 | -1.88 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 107.715 | 107.715 | 109.595 | -1.880 | -1.72 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 110.161 | 110.161 | 112.147 | -1.986 | -1.77 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 103.948 | 103.948 | 106.539 | -2.591 | -2.43 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 102.506 | 102.506 | 106.803 | -4.297 | -4.02 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 103.463 | 103.463 | 106.041 | -2.578 | -2.43 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 103.315 | 103.315 | 107.855 | -4.540 | -4.21 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 101.492 | 101.492 | 103.274 | -1.782 | -1.73 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 103.367 | 103.367 | 106.287 | -2.920 | -2.75 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _49_/Y), bound 0.01 ps.

## acsent_L_tt chain

build/paths/acsent_L_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 55.224 | 54.343 | 54.562 | -0.219 | -0.40 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 57.088 | 56.731 | 55.586 | +1.145 | +2.06 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 51.078 | 50.721 | 50.564 | +0.157 | +0.31 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 50.619 | 49.739 | 50.335 | -0.596 | -1.18 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 41.364 | 41.364 | 42.358 | -0.994 | -2.35 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 45.921 | 45.554 | 46.596 | -1.042 | -2.24 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 41.851 | 41.851 | 43.078 | -1.227 | -2.85 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 45.048 | 44.676 | 45.727 | -1.051 | -2.30 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 42.238 | 41.206 | 41.673 | -0.467 | -1.12 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 44.425 | 44.049 | 43.947 | +0.102 | +0.23 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at u3/Y), bound 0.01 ps.

## acsent_L_tt adder4

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 96.728 | 91.665 | 92.897 | -1.232 | -1.33 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 93.724 | 90.568 | 89.741 | +0.827 | +0.92 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 95.169 | 90.107 | 91.252 | -1.145 | -1.26 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 91.809 | 89.776 | 88.942 | +0.834 | +0.94 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 94.998 | 89.421 | 90.644 | -1.223 | -1.35 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 91.952 | 90.766 | 89.732 | +1.034 | +1.15 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.687 | 92.881 | 94.592 | -1.711 | -1.81 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.725 | 91.754 | 91.796 | -0.042 | -0.05 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.957 | 90.637 | 92.339 | -1.702 | -1.84 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.953 | 91.953 | 91.788 | +0.165 | +0.18 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _20_/Y), bound 0.01 ps.

## acsent_L_tt adder4 with SPEF

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 213.253 | 212.342 | 203.823 | +8.519 | +4.18 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 216.004 | 213.658 | 204.251 | +9.407 | +4.61 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 213.272 | 211.192 | 201.887 | +9.305 | +4.61 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 214.827 | 212.491 | 201.827 | +10.664 | +5.28 |
| 3 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.469 | 210.546 | 201.950 | +8.596 | +4.26 |
| 3 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.731 | 212.971 | 203.398 | +9.573 | +4.71 |
| 4 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 210.796 | 209.238 | 201.117 | +8.121 | +4.04 |
| 4 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 213.626 | 213.586 | 204.103 | +9.483 | +4.65 |
| 5 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.487 | 209.396 | 200.014 | +9.382 | +4.69 |
| 5 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 212.554 | 211.804 | 200.974 | +10.830 | +5.39 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _16_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_L_tt control

build/mapping/acsent_L_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 92.587 | 92.587 | 91.474 | +1.113 | +1.22 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 94.115 | 94.115 | 92.662 | +1.453 | +1.57 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 87.429 | 87.429 | 85.407 | +2.022 | +2.37 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 89.322 | 89.322 | 87.611 | +1.711 | +1.95 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 84.652 | 84.652 | 83.247 | +1.405 | +1.69 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 84.758 | 84.758 | 84.142 | +0.616 | +0.73 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 83.675 | 83.675 | 82.248 | +1.427 | +1.74 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 85.517 | 85.517 | 85.109 | +0.408 | +0.48 |
| 5 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 81.697 | 81.697 | 81.009 | +0.688 | +0.85 |
| 5 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 83.636 | 83.636 | 84.353 | -0.717 | -0.85 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _47_/Y), bound 0.01 ps.

## acsent_SL_tt chain

build/paths/acsent_SL_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 47.250 | 46.465 | 45.896 | +0.569 | +1.24 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 48.578 | 48.046 | 46.775 | +1.271 | +2.72 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.443 | 42.910 | 42.296 | +0.614 | +1.45 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.550 | 42.764 | 42.662 | +0.102 | +0.24 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 34.861 | 34.861 | 35.334 | -0.473 | -1.34 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 39.559 | 39.397 | 39.807 | -0.410 | -1.03 |
| 4 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 36.063 | 35.105 | 35.178 | -0.073 | -0.21 |
| 4 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 38.425 | 37.809 | 37.419 | +0.390 | +1.04 |
| 5 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 35.321 | 35.321 | 36.018 | -0.697 | -1.93 |
| 5 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 38.349 | 38.176 | 38.638 | -0.462 | -1.20 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.000 ps, bound 0.01 ps.

## acsent_SL_tt adder4

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 81.680 | 76.709 | 77.206 | -0.497 | -0.64 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 77.538 | 74.718 | 74.264 | +0.454 | +0.61 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 80.327 | 75.357 | 75.773 | -0.416 | -0.55 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 75.957 | 74.590 | 74.141 | +0.449 | +0.61 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 79.503 | 74.186 | 74.688 | -0.502 | -0.67 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 75.561 | 74.688 | 74.177 | +0.511 | +0.69 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 78.187 | 77.659 | 78.527 | -0.868 | -1.11 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 77.595 | 75.631 | 76.052 | -0.421 | -0.55 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 76.834 | 76.306 | 77.094 | -0.788 | -1.02 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 76.013 | 75.503 | 75.930 | -0.427 | -0.56 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _23_/Y), bound 0.01 ps.

## acsent_SL_tt adder4 with SPEF

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 179.794 | 176.237 | 167.902 | +8.335 | +4.96 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 177.049 | 174.479 | 166.257 | +8.222 | +4.95 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 178.222 | 174.655 | 166.210 | +8.445 | +5.08 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.098 | 174.600 | 166.003 | +8.597 | +5.18 |
| 3 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.667 | 177.080 | 169.421 | +7.659 | +4.52 |
| 3 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.900 | 175.321 | 168.344 | +6.977 | +4.14 |
| 4 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 176.733 | 172.719 | 165.038 | +7.681 | +4.65 |
| 4 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 174.304 | 174.263 | 166.106 | +8.157 | +4.91 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 176.094 | 175.498 | 167.729 | +7.769 | +4.63 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.948 | 175.441 | 168.090 | +7.351 | +4.37 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise min at _18_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

## acsent_SL_tt control

build/mapping/acsent_SL_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 79.899 | 79.899 | 76.928 | +2.971 | +3.86 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 80.649 | 80.649 | 77.708 | +2.941 | +3.78 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 75.110 | 75.110 | 71.454 | +3.656 | +5.12 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 76.851 | 76.851 | 73.420 | +3.431 | +4.67 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 72.909 | 72.909 | 69.849 | +3.060 | +4.38 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 73.785 | 73.785 | 71.015 | +2.770 | +3.90 |
| 4 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 70.670 | 70.670 | 68.037 | +2.633 | +3.87 |
| 4 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 72.550 | 72.550 | 70.901 | +1.649 | +2.33 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 71.878 | 71.878 | 68.680 | +3.198 | +4.66 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 72.604 | 72.604 | 70.473 | +2.131 | +3.02 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (fall max at _48_/Y), bound 0.01 ps.

Largest error 5.39 % (acsent_L_tt adder4 with SPEF path 5, fall launch edge).

60 ngspice runs, 63130 timepoints, wall time 110 s.

PASS: every path and launch edge within 10 % of ngspice, every SDF read back unchanged
