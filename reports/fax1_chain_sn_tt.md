# Scratch study of timed paths at TT

Made by `python -m acsent.paths build/scratch/acsent_R_tt_equal_load.lib build/scratch/acsent_R_tt_kit_form.lib build/scratch/acsent_L_tt_equal_load.lib build/scratch/acsent_L_tt_kit_form.lib build/scratch/acsent_SL_tt_equal_load.lib build/scratch/acsent_SL_tt_kit_form.lib --build build --workers 6 --pending signoff/pending --designs fax1_chain --study` at commit 9b11b32.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

The libraries are scratch libraries that `acsent lib` writes beside each released one, holding the cells it leaves out for another output's load: with their tables for equal loads on every output (equal_load), and in the kit's form with timing groups from the output port and from each input only where that port holds (kit_form). They are never released. Errors against ngspice are reported and not judged against the 10 % bound, and OpenSTA's warnings are listed instead of failing the run.

## acsent_R_tt_equal_load fax1_chain

build/paths/acsent_R_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 143.745 | 140.837 | 177.248 | -36.411 | -20.54 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 150.365 | 146.755 | 176.095 | -29.340 | -16.66 |
| 2 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 142.492 | 141.113 | 176.956 | -35.843 | -20.26 |
| 2 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 148.791 | 145.015 | 174.374 | -29.359 | -16.84 |
| 3 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 142.186 | 139.494 | 176.150 | -36.656 | -20.81 |
| 3 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 148.402 | 144.793 | 173.772 | -28.979 | -16.68 |
| 4 | b[0] | rise | co rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 125.486 | 122.578 | 131.265 | -8.687 | -6.62 |
| 4 | b[0] | fall | co fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 126.266 | 123.547 | 132.902 | -9.355 | -7.04 |
| 5 | a[0] | rise | co rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 124.233 | 122.854 | 130.973 | -8.119 | -6.20 |
| 5 | a[0] | fall | co fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 124.693 | 121.807 | 131.181 | -9.374 | -7.15 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise min at s[0]), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_tt_equal_load fax1_chain with SPEF

build/paths/acsent_R_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 276.466 | 273.230 | 300.972 | -27.742 | -9.22 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 283.665 | 279.749 | 303.743 | -23.994 | -7.90 |
| 2 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 274.902 | 273.498 | 300.914 | -27.416 | -9.11 |
| 2 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 281.872 | 277.618 | 301.756 | -24.138 | -8.00 |
| 3 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 274.655 | 271.910 | 299.726 | -27.816 | -9.28 |
| 3 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 281.463 | 277.544 | 301.530 | -23.986 | -7.95 |
| 4 | b[0] | rise | s[2] fall | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 222.444 | 218.085 | 223.134 | -5.049 | -2.26 |
| 4 | b[0] | fall | s[2] rise | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 231.764 | 230.372 | 235.975 | -5.603 | -2.37 |
| 5 | a[0] | rise | s[2] fall | FAx1 A, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 ci=1 | 220.880 | 218.353 | 223.076 | -4.723 | -2.12 |
| 5 | a[0] | fall | s[2] rise | FAx1 A, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 ci=1 | 229.970 | 228.242 | 233.988 | -5.746 | -2.46 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise min at co), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt_equal_load/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_R_tt_kit_form fax1_chain

build/paths/acsent_R_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 173.654 | 170.746 | 177.248 | -6.502 | -3.67 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 174.046 | 171.327 | 176.104 | -4.777 | -2.71 |
| 2 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 172.401 | 171.022 | 176.956 | -5.934 | -3.35 |
| 2 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 172.472 | 169.587 | 174.389 | -4.802 | -2.75 |
| 3 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 172.095 | 169.403 | 176.150 | -6.747 | -3.83 |
| 3 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 172.084 | 169.364 | 173.782 | -4.418 | -2.54 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 140.667 | 137.788 | 139.278 | -1.490 | -1.07 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 149.436 | 148.058 | 152.013 | -3.955 | -2.60 |
| 5 | a[1] | rise | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 139.414 | 138.064 | 139.007 | -0.943 | -0.68 |
| 5 | a[1] | fall | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 147.863 | 146.318 | 150.297 | -3.979 | -2.65 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (fall max at s[0]), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5147, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5188, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5229, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5270, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5311, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5352, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5393, timing group from output port. (2 times)

## acsent_R_tt_kit_form fax1_chain with SPEF

build/paths/acsent_R_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 302.145 | 298.908 | 300.972 | -2.064 | -0.69 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 308.467 | 305.649 | 303.750 | +1.899 | +0.63 |
| 2 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 300.581 | 299.176 | 300.914 | -1.738 | -0.58 |
| 2 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 306.673 | 303.519 | 301.767 | +1.752 | +0.58 |
| 3 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 300.334 | 297.588 | 299.726 | -2.138 | -0.71 |
| 3 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 306.264 | 303.444 | 301.536 | +1.908 | +0.63 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 249.049 | 245.786 | 240.437 | +5.349 | +2.22 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 258.193 | 256.796 | 255.487 | +1.309 | +0.51 |
| 5 | a[1] | rise | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 247.485 | 246.054 | 240.402 | +5.652 | +2.35 |
| 5 | a[1] | fall | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 256.399 | 254.666 | 253.505 | +1.161 | +0.46 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise max at v3/A), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt_kit_form/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5147, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5188, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5229, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5270, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5311, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5352, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_R_tt_kit_form.lib line 5393, timing group from output port. (2 times)

## acsent_L_tt_equal_load fax1_chain

build/paths/acsent_L_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 116.028 | 113.397 | 136.786 | -23.389 | -17.10 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 120.520 | 117.661 | 137.212 | -19.551 | -14.25 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 114.771 | 113.189 | 136.555 | -23.366 | -17.11 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 118.942 | 116.083 | 135.283 | -19.200 | -14.19 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 114.387 | 113.566 | 136.668 | -23.102 | -16.90 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 118.925 | 115.843 | 135.410 | -19.567 | -14.45 |
| 4 | b[0] | rise | co rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 101.141 | 98.510 | 102.835 | -4.325 | -4.21 |
| 4 | b[0] | fall | co fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 101.580 | 99.954 | 104.475 | -4.521 | -4.33 |
| 5 | ci | rise | co rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 99.884 | 98.302 | 102.604 | -4.302 | -4.19 |
| 5 | ci | fall | co fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 100.002 | 98.376 | 102.546 | -4.170 | -4.07 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise max at u2/SN), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_L_tt_equal_load fax1_chain with SPEF

build/paths/acsent_L_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 215.935 | 212.842 | 231.164 | -18.322 | -7.93 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 221.309 | 218.109 | 233.780 | -15.671 | -6.70 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 214.430 | 212.670 | 230.707 | -18.037 | -7.82 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 219.499 | 216.297 | 231.865 | -15.568 | -6.71 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 213.949 | 213.001 | 231.223 | -18.222 | -7.88 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 219.475 | 215.898 | 231.746 | -15.848 | -6.84 |
| 4 | b[0] | rise | s[2] fall | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 173.608 | 169.190 | 172.195 | -3.005 | -1.75 |
| 4 | b[0] | fall | s[2] rise | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 180.317 | 179.389 | 182.919 | -3.530 | -1.93 |
| 5 | ci | rise | s[2] fall | FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 172.103 | 169.017 | 171.738 | -2.721 | -1.58 |
| 5 | ci | fall | s[2] rise | FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 178.507 | 177.576 | 181.003 | -3.427 | -1.89 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.002 ps (rise max at s[3]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt_equal_load/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_L_tt_kit_form fax1_chain

build/paths/acsent_L_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 137.314 | 134.682 | 136.786 | -2.104 | -1.54 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 139.168 | 137.542 | 137.219 | +0.323 | +0.24 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 136.056 | 134.474 | 136.555 | -2.081 | -1.52 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 137.590 | 135.964 | 135.290 | +0.674 | +0.50 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 135.673 | 134.851 | 136.668 | -1.817 | -1.33 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 137.573 | 135.724 | 135.421 | +0.303 | +0.22 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 112.564 | 109.946 | 107.872 | +2.074 | +1.92 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 117.708 | 116.887 | 117.788 | -0.901 | -0.77 |
| 5 | a[1] | rise | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 110.923 | 110.116 | 107.765 | +2.351 | +2.18 |
| 5 | a[1] | fall | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 116.113 | 115.069 | 115.990 | -0.921 | -0.79 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise max at s[3]), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5181, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5222, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5263, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5304, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5345, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5386, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5427, timing group from output port. (2 times)

## acsent_L_tt_kit_form fax1_chain with SPEF

build/paths/acsent_L_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 236.508 | 233.414 | 231.164 | +2.250 | +0.97 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 241.145 | 239.218 | 233.786 | +5.432 | +2.32 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 235.004 | 233.242 | 230.707 | +2.535 | +1.10 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 239.335 | 237.405 | 231.870 | +5.535 | +2.39 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 234.522 | 233.573 | 231.223 | +2.350 | +1.02 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 239.311 | 237.007 | 231.754 | +5.253 | +2.27 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 195.255 | 192.104 | 184.767 | +7.337 | +3.97 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 201.516 | 200.576 | 196.423 | +4.153 | +2.11 |
| 5 | a[1] | rise | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 193.269 | 192.264 | 184.843 | +7.421 | +4.02 |
| 5 | a[1] | fall | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 199.682 | 198.365 | 194.392 | +3.973 | +2.04 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.002 ps (fall max at s[0]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt_kit_form/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5181, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5222, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5263, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5304, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5345, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5386, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_L_tt_kit_form.lib line 5427, timing group from output port. (2 times)

## acsent_SL_tt_equal_load fax1_chain

build/paths/acsent_SL_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 99.212 | 96.422 | 113.149 | -16.727 | -14.78 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 101.835 | 99.370 | 114.691 | -15.321 | -13.36 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 98.118 | 96.920 | 113.580 | -16.660 | -14.67 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 100.491 | 98.026 | 113.040 | -15.014 | -13.28 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 97.120 | 96.473 | 113.078 | -16.605 | -14.68 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 99.984 | 97.348 | 112.683 | -15.335 | -13.61 |
| 4 | b[0] | rise | co rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 86.242 | 83.452 | 85.680 | -2.228 | -2.60 |
| 4 | b[0] | fall | co fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 86.521 | 85.221 | 87.622 | -2.401 | -2.74 |
| 5 | ci | rise | co rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 85.147 | 83.950 | 86.111 | -2.161 | -2.51 |
| 5 | ci | fall | co fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 85.176 | 83.877 | 85.970 | -2.093 | -2.43 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (fall max at co), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_SL_tt_equal_load fax1_chain with SPEF

build/paths/acsent_SL_tt_equal_load/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 180.631 | 177.300 | 190.343 | -13.043 | -6.85 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 184.087 | 181.313 | 192.986 | -11.673 | -6.05 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 179.287 | 177.836 | 190.494 | -12.658 | -6.64 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 182.518 | 179.743 | 191.282 | -11.539 | -6.03 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 178.161 | 177.372 | 190.416 | -13.044 | -6.85 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 181.985 | 178.892 | 190.782 | -11.890 | -6.23 |
| 4 | b[0] | rise | s[2] fall | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 144.678 | 140.129 | 142.374 | -2.245 | -1.58 |
| 4 | b[0] | fall | s[2] rise | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 150.164 | 149.396 | 151.735 | -2.339 | -1.54 |
| 5 | ci | rise | s[2] fall | FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 143.335 | 140.665 | 142.524 | -1.859 | -1.30 |
| 5 | ci | fall | s[2] rise | FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 148.595 | 147.825 | 150.031 | -2.206 | -1.47 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (fall max at s[0]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt_equal_load/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 0 warnings.

## acsent_SL_tt_kit_form fax1_chain

build/paths/acsent_SL_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 116.037 | 113.247 | 113.149 | +0.098 | +0.09 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 118.099 | 116.799 | 114.695 | +2.104 | +1.83 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 114.943 | 113.745 | 113.580 | +0.165 | +0.15 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 116.754 | 115.455 | 113.043 | +2.412 | +2.13 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 113.944 | 113.298 | 113.078 | +0.220 | +0.19 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 116.248 | 114.777 | 112.689 | +2.088 | +1.85 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 95.897 | 93.095 | 89.597 | +3.498 | +3.90 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 98.957 | 98.311 | 97.859 | +0.452 | +0.46 |
| 5 | a[1] | rise | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 93.804 | 93.146 | 89.531 | +3.615 | +4.04 |
| 5 | a[1] | fall | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=0 b[0]=0 ci=0 | 97.107 | 96.289 | 95.855 | +0.434 | +0.45 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (fall max at co), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5125, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5166, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5207, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5248, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5289, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5330, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5371, timing group from output port. (2 times)

## acsent_SL_tt_kit_form fax1_chain with SPEF

build/paths/acsent_SL_tt_kit_form/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 198.126 | 194.794 | 190.343 | +4.451 | +2.34 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 201.162 | 199.536 | 192.987 | +6.549 | +3.39 |
| 2 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 196.782 | 195.330 | 190.494 | +4.836 | +2.54 |
| 2 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 199.593 | 197.966 | 191.283 | +6.683 | +3.49 |
| 3 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 195.656 | 194.866 | 190.416 | +4.450 | +2.34 |
| 3 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 199.060 | 197.114 | 190.784 | +6.330 | +3.32 |
| 4 | b[1] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 163.401 | 159.996 | 152.268 | +7.728 | +5.07 |
| 4 | b[1] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CON, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[0]=0 ci=0 | 168.147 | 167.366 | 161.906 | +5.460 | +3.37 |
| 5 | b[0] | rise | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 198.126 | 159.081 | 158.289 | +0.792 | +0.50 |
| 5 | b[0] | fall | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 201.162 | 151.758 | 147.997 | +3.761 | +2.54 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (rise max at s[2]), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt_kit_form/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.
OpenSTA printed 14 warnings:
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5125, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5166, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5207, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5248, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5289, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5330, timing group from output port. (2 times)
- Warning 1212: build/scratch/acsent_SL_tt_kit_form.lib line 5371, timing group from output port. (2 times)

Largest error 20.81 % (acsent_R_tt_equal_load fax1_chain path 3, rise launch edge).

60 ngspice runs, 87140 timepoints, wall time 119 s.

DONE: every design timed and simulated, errors reported and not judged
