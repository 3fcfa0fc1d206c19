# Timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 6 --pending signoff/pending` at commit e024e8f.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

## acsent_R_tt chain

build/paths/acsent_R_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 68.463 | 67.427 | 68.873 | -1.446 | -2.10 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 70.812 | 70.644 | 70.090 | +0.554 | +0.79 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 63.542 | 63.373 | 63.961 | -0.588 | -0.92 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 62.453 | 61.416 | 62.940 | -1.524 | -2.42 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 52.119 | 52.119 | 53.907 | -1.788 | -3.32 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 56.320 | 55.627 | 57.740 | -2.113 | -3.66 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 52.632 | 52.632 | 54.664 | -2.032 | -3.72 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 55.829 | 55.122 | 57.252 | -2.130 | -3.72 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 52.385 | 51.300 | 52.276 | -0.976 | -1.87 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 54.304 | 54.133 | 54.657 | -0.524 | -0.96 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (fall min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_R_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_R, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_R/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (!A * B) cell_fall moves by 492.9 ps on 139.1 ps (10.87 ps/fF) as CON moves over its index range, 69.5 ps with CON at 0.72 fF and 562.4 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -20.81 % against ngspice on a scratch library with the equal-load SN tables, and -3.83 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_R_tt adder4

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 122.297 | 116.411 | 118.577 | -2.166 | -1.83 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 120.489 | 116.331 | 115.284 | +1.047 | +0.91 |
| 2 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 120.942 | 114.400 | 116.534 | -2.134 | -1.83 |
| 2 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 118.692 | 116.732 | 115.095 | +1.637 | +1.42 |
| 3 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 120.356 | 114.470 | 116.533 | -2.063 | -1.77 |
| 3 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 118.042 | 114.707 | 113.727 | +0.980 | +0.86 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 118.938 | 117.970 | 120.815 | -2.845 | -2.35 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 120.075 | 117.855 | 117.810 | +0.045 | +0.04 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 117.582 | 115.959 | 118.771 | -2.812 | -2.37 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 118.277 | 118.256 | 117.621 | +0.635 | +0.54 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _20_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_tt adder4 with SPEF

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 274.512 | 272.994 | 263.649 | +9.345 | +3.54 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 281.808 | 279.477 | 267.290 | +12.187 | +4.56 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 273.317 | 271.439 | 261.017 | +10.422 | +3.99 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 280.083 | 277.762 | 264.203 | +13.559 | +5.13 |
| 3 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 272.630 | 270.249 | 261.065 | +9.184 | +3.52 |
| 3 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 279.564 | 279.524 | 266.905 | +12.619 | +4.73 |
| 4 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 272.316 | 270.789 | 261.454 | +9.335 | +3.57 |
| 4 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 279.000 | 277.837 | 265.707 | +12.130 | +4.57 |
| 5 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 271.434 | 268.694 | 258.433 | +10.261 | +3.97 |
| 5 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 277.839 | 277.810 | 263.817 | +13.993 | +5.30 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _18_/C), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_tt control

build/mapping/acsent_R_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 113.052 | 113.052 | 116.324 | -3.272 | -2.81 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 115.596 | 115.596 | 118.192 | -2.596 | -2.20 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 107.456 | 107.456 | 109.595 | -2.139 | -1.95 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 109.732 | 109.732 | 112.147 | -2.415 | -2.15 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 103.221 | 103.221 | 106.539 | -3.318 | -3.11 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 101.914 | 101.914 | 106.803 | -4.889 | -4.58 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 102.737 | 102.737 | 106.041 | -3.304 | -3.12 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 102.725 | 102.725 | 107.855 | -5.130 | -4.76 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 101.448 | 101.448 | 103.274 | -1.826 | -1.77 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 103.339 | 103.339 | 106.287 | -2.948 | -2.77 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.001 ps (rise max at _45_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

## acsent_L_tt chain

build/paths/acsent_L_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 55.242 | 54.362 | 54.562 | -0.200 | -0.37 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 57.186 | 56.827 | 55.586 | +1.241 | +2.23 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 51.222 | 50.863 | 50.564 | +0.299 | +0.59 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 50.665 | 49.786 | 50.335 | -0.549 | -1.09 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 41.434 | 41.434 | 42.358 | -0.924 | -2.18 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 46.007 | 45.641 | 46.596 | -0.955 | -2.05 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 41.918 | 41.918 | 43.078 | -1.160 | -2.69 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 45.136 | 44.766 | 45.727 | -0.961 | -2.10 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 42.310 | 41.283 | 41.673 | -0.390 | -0.93 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 44.518 | 44.143 | 43.947 | +0.196 | +0.45 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_L_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_L, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_L/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (A * !B) cell_fall moves by 355.5 ps on 103.9 ps (7.84 ps/fF) as CON moves over its index range, 54.4 ps with CON at 0.72 fF and 410.0 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -17.11 % against ngspice on a scratch library with the equal-load SN tables, and +2.18 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_L_tt adder4

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 96.759 | 91.695 | 92.897 | -1.202 | -1.29 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 93.757 | 90.602 | 89.741 | +0.861 | +0.96 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 95.200 | 90.137 | 91.252 | -1.115 | -1.22 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 91.842 | 89.810 | 88.942 | +0.868 | +0.98 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 95.029 | 89.451 | 90.644 | -1.193 | -1.32 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 91.985 | 90.800 | 89.732 | +1.068 | +1.19 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.717 | 92.912 | 94.592 | -1.680 | -1.78 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 93.759 | 91.789 | 91.796 | -0.007 | -0.01 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.987 | 90.668 | 92.339 | -1.671 | -1.81 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 91.987 | 91.987 | 91.788 | +0.199 | +0.22 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.002 ps (fall max at _22_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_L_tt adder4 with SPEF

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 213.337 | 212.418 | 203.823 | +8.595 | +4.22 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 216.060 | 213.714 | 204.251 | +9.463 | +4.63 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 213.351 | 211.268 | 201.887 | +9.381 | +4.65 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 214.884 | 212.547 | 201.827 | +10.720 | +5.31 |
| 3 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.521 | 210.592 | 201.950 | +8.642 | +4.28 |
| 3 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.786 | 213.027 | 203.398 | +9.629 | +4.73 |
| 4 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 210.840 | 209.275 | 201.117 | +8.158 | +4.06 |
| 4 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 213.667 | 213.628 | 204.103 | +9.525 | +4.67 |
| 5 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 211.536 | 209.441 | 200.014 | +9.427 | +4.71 |
| 5 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 212.610 | 211.860 | 200.974 | +10.886 | +5.42 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _17_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_L_tt control

build/mapping/acsent_L_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 91.851 | 91.851 | 91.474 | +0.377 | +0.41 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 93.225 | 93.225 | 92.662 | +0.563 | +0.61 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 86.650 | 86.650 | 85.407 | +1.243 | +1.46 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 88.394 | 88.394 | 87.611 | +0.783 | +0.89 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 83.441 | 83.441 | 83.247 | +0.194 | +0.23 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 83.604 | 83.604 | 84.142 | -0.538 | -0.64 |
| 4 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 82.761 | 82.761 | 81.643 | +1.118 | +1.37 |
| 4 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 83.914 | 83.914 | 83.864 | +0.050 | +0.06 |
| 5 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 82.466 | 82.466 | 82.248 | +0.218 | +0.27 |
| 5 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 84.371 | 84.371 | 85.109 | -0.738 | -0.87 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _66_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

## acsent_SL_tt chain

build/paths/acsent_SL_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 47.208 | 46.423 | 45.896 | +0.527 | +1.15 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 48.599 | 48.066 | 46.775 | +1.291 | +2.76 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.514 | 42.981 | 42.296 | +0.685 | +1.62 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 43.539 | 42.754 | 42.662 | +0.092 | +0.22 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 34.906 | 34.906 | 35.334 | -0.428 | -1.21 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 39.607 | 39.446 | 39.807 | -0.361 | -0.91 |
| 4 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 36.110 | 35.154 | 35.178 | -0.024 | -0.07 |
| 4 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 38.475 | 37.859 | 37.419 | +0.440 | +1.18 |
| 5 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 35.363 | 35.363 | 36.018 | -0.655 | -1.82 |
| 5 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 38.398 | 38.225 | 38.638 | -0.413 | -1.07 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_SL_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_SL, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_SL/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (A * !B) cell_fall moves by 286.9 ps on 85.0 ps (6.32 ps/fF) as CON moves over its index range, 45.9 ps with CON at 0.72 fF and 332.7 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -14.78 % against ngspice on a scratch library with the equal-load SN tables, and +4.04 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_SL_tt adder4

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 81.583 | 76.614 | 77.206 | -0.592 | -0.77 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 77.444 | 74.620 | 74.263 | +0.357 | +0.48 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 80.231 | 75.262 | 75.773 | -0.511 | -0.67 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 75.862 | 74.492 | 74.141 | +0.351 | +0.47 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 79.406 | 74.092 | 74.688 | -0.596 | -0.80 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 75.466 | 74.590 | 74.177 | +0.413 | +0.56 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 78.093 | 77.564 | 78.527 | -0.963 | -1.23 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 77.497 | 75.533 | 76.052 | -0.519 | -0.68 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 76.740 | 76.212 | 77.094 | -0.882 | -1.14 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 75.915 | 75.405 | 75.930 | -0.525 | -0.69 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _22_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_SL_tt adder4 with SPEF

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 179.714 | 176.157 | 167.902 | +8.255 | +4.92 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 176.941 | 174.370 | 166.257 | +8.113 | +4.88 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 178.111 | 174.545 | 166.210 | +8.335 | +5.01 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 174.990 | 174.492 | 166.002 | +8.490 | +5.11 |
| 3 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.586 | 177.000 | 169.421 | +7.579 | +4.47 |
| 3 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 177.791 | 175.211 | 168.344 | +6.867 | +4.08 |
| 4 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 176.619 | 172.604 | 165.038 | +7.566 | +4.58 |
| 4 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 174.185 | 174.144 | 166.106 | +8.038 | +4.84 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.984 | 175.388 | 167.729 | +7.659 | +4.57 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 175.840 | 175.333 | 168.090 | +7.243 | +4.31 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _16_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_SL_tt control

build/mapping/acsent_SL_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 78.873 | 78.873 | 76.928 | +1.945 | +2.53 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 79.599 | 79.599 | 77.708 | +1.891 | +2.43 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 74.061 | 74.061 | 71.454 | +2.607 | +3.65 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 75.751 | 75.751 | 73.420 | +2.331 | +3.17 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 71.503 | 71.503 | 69.849 | +1.654 | +2.37 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 72.325 | 72.325 | 71.015 | +1.310 | +1.84 |
| 4 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 69.252 | 69.252 | 68.037 | +1.215 | +1.79 |
| 4 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 71.163 | 71.163 | 70.900 | +0.263 | +0.37 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 71.063 | 71.063 | 68.680 | +2.383 | +3.47 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 71.880 | 71.880 | 70.472 | +1.408 | +2.00 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.001 ps (fall max at _48_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

Largest error 5.42 % (acsent_L_tt adder4 with SPEF path 5, fall launch edge).

60 ngspice runs, 63100 timepoints, wall time 89 s.

PASS: every path and launch edge within 10 % of ngspice, every startpoint a port, every SDF read back unchanged, with acsent_R_tt fax1_chain, acsent_L_tt fax1_chain, acsent_SL_tt fax1_chain not timed as signoff/pending lists
