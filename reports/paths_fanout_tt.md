# Timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 6 --pending signoff/pending --class` at commit d990ad6-dirty.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice under truncation-error control (trtol=0.2) with a 2 ps step cap.

The chains past the gate's fanouts and ramps are judged against the bound of their class, 20 %, because no pin capacitance times them within 10 % together with the gate's designs (doc/manual.rst, "Timed paths").

## acsent_R_tt inverters_fanout1 from 150 ps

build/paths/acsent_R_tt/inverters_fanout1/inverters_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 78.453 | 78.453 | 74.453 | +4.000 | +5.37 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 81.044 | 81.044 | 77.499 | +3.545 | +4.57 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 74.251 | 74.251 | 70.370 | +3.881 | +5.51 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 77.021 | 77.021 | 73.420 | +3.601 | +4.91 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_R_tt inverters_fanout1 from 320 ps

build/paths/acsent_R_tt/inverters_fanout1/inverters_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 91.557 | 91.557 | 85.919 | +5.638 | +6.56 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 95.012 | 95.012 | 90.400 | +4.612 | +5.10 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 87.355 | 87.355 | 81.837 | +5.518 | +6.74 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 90.988 | 90.988 | 86.321 | +4.667 | +5.41 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (fall min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_R_tt nands_fanout1 from 150 ps

build/paths/acsent_R_tt/nands_fanout1/nands_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 105.107 | 105.107 | 101.203 | +3.904 | +3.86 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 105.344 | 105.344 | 100.722 | +4.622 | +4.59 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 99.591 | 99.591 | 96.299 | +3.292 | +3.42 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 99.874 | 99.874 | 95.765 | +4.109 | +4.29 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.002 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_R_tt nands_fanout1 from 320 ps

build/paths/acsent_R_tt/nands_fanout1/nands_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 118.269 | 118.269 | 112.576 | +5.693 | +5.06 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 121.819 | 121.819 | 116.485 | +5.334 | +4.58 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 112.753 | 112.753 | 107.679 | +5.074 | +4.71 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 116.349 | 116.349 | 111.529 | +4.820 | +4.32 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_R_tt inverters_fanout4 from 320 ps

build/paths/acsent_R_tt/inverters_fanout4/inverters_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 191.496 | 191.496 | 197.943 | -6.447 | -3.26 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 199.425 | 199.425 | 207.253 | -7.828 | -3.78 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 186.621 | 186.621 | 193.254 | -6.633 | -3.43 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 194.486 | 194.486 | 202.369 | -7.883 | -3.90 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.112 | 184.112 | 188.675 | -4.563 | -2.42 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 191.984 | 191.984 | 197.209 | -5.225 | -2.65 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.112 | 184.112 | 188.675 | -4.563 | -2.42 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 191.984 | 191.984 | 197.209 | -5.225 | -2.65 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.112 | 184.112 | 188.675 | -4.563 | -2.42 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 191.984 | 191.984 | 197.209 | -5.225 | -2.65 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt nands_fanout4 from 320 ps

build/paths/acsent_R_tt/nands_fanout4/nands_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 269.308 | 269.308 | 283.308 | -14.000 | -4.94 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 265.732 | 265.732 | 279.879 | -14.147 | -5.05 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 262.858 | 262.858 | 277.836 | -14.978 | -5.39 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 259.462 | 259.462 | 274.256 | -14.794 | -5.39 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 255.592 | 255.592 | 265.927 | -10.335 | -3.89 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 254.378 | 254.378 | 265.565 | -11.187 | -4.21 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 255.592 | 255.592 | 265.927 | -10.335 | -3.89 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 254.378 | 254.378 | 265.565 | -11.187 | -4.21 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 255.592 | 255.592 | 265.927 | -10.335 | -3.89 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 254.378 | 254.378 | 265.565 | -11.187 | -4.21 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt mixed_fanout4 from 320 ps

build/paths/acsent_R_tt/mixed_fanout4/mixed_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 268.249 | 268.249 | 269.378 | -1.129 | -0.42 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 294.147 | 294.147 | 303.041 | -8.894 | -2.93 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 263.362 | 263.362 | 264.830 | -1.468 | -0.55 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 289.542 | 289.542 | 298.946 | -9.404 | -3.15 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 240.997 | 240.997 | 236.383 | +4.614 | +1.95 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 266.038 | 266.038 | 268.735 | -2.697 | -1.00 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 240.997 | 240.997 | 236.383 | +4.614 | +1.95 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 266.038 | 266.038 | 268.735 | -2.697 | -1.00 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 240.997 | 240.997 | 236.383 | +4.614 | +1.95 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 266.038 | 266.038 | 268.735 | -2.697 | -1.00 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall max at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt inverters_fanout8 from 10 ps

build/paths/acsent_R_tt/inverters_fanout8/inverters_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 224.870 | 224.870 | 256.486 | -31.616 | -12.33 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 228.820 | 228.820 | 261.726 | -32.906 | -12.57 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 219.051 | 219.051 | 251.056 | -32.005 | -12.75 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 222.744 | 222.744 | 255.898 | -33.154 | -12.96 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 215.600 | 215.600 | 243.559 | -27.959 | -11.48 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 219.231 | 219.231 | 247.328 | -28.097 | -11.36 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 215.600 | 215.600 | 243.559 | -27.959 | -11.48 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 219.231 | 219.231 | 247.328 | -28.097 | -11.36 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 215.600 | 215.600 | 243.559 | -27.959 | -11.48 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 219.231 | 219.231 | 247.328 | -28.097 | -11.36 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt inverters_fanout8 from 150 ps

build/paths/acsent_R_tt/inverters_fanout8/inverters_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 270.553 | 270.553 | 297.227 | -26.674 | -8.97 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 277.573 | 277.573 | 304.917 | -27.344 | -8.97 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 264.734 | 264.734 | 291.797 | -27.063 | -9.27 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 271.498 | 271.498 | 299.089 | -27.591 | -9.23 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 261.283 | 261.283 | 284.300 | -23.017 | -8.10 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 267.984 | 267.984 | 290.520 | -22.536 | -7.76 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 261.283 | 261.283 | 284.300 | -23.017 | -8.10 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 267.984 | 267.984 | 290.520 | -22.536 | -7.76 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 261.283 | 261.283 | 284.300 | -23.017 | -8.10 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 267.984 | 267.984 | 290.520 | -22.536 | -7.76 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt inverters_fanout8 from 320 ps

build/paths/acsent_R_tt/inverters_fanout8/inverters_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 306.750 | 306.750 | 331.508 | -24.758 | -7.47 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 317.811 | 317.811 | 344.026 | -26.215 | -7.62 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 300.930 | 300.930 | 326.079 | -25.149 | -7.71 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 311.736 | 311.736 | 338.199 | -26.463 | -7.82 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 297.479 | 297.479 | 318.581 | -21.102 | -6.62 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 308.222 | 308.222 | 329.628 | -21.406 | -6.49 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 297.479 | 297.479 | 318.581 | -21.102 | -6.62 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 308.222 | 308.222 | 329.628 | -21.406 | -6.49 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 297.479 | 297.479 | 318.581 | -21.102 | -6.62 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 308.222 | 308.222 | 329.628 | -21.406 | -6.49 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt nands_fanout8 from 10 ps

build/paths/acsent_R_tt/nands_fanout8/nands_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 357.440 | 357.440 | 410.298 | -52.858 | -12.88 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 338.814 | 338.814 | 386.434 | -47.620 | -12.32 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 349.899 | 349.899 | 404.130 | -54.231 | -13.42 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 331.365 | 331.365 | 379.788 | -48.423 | -12.75 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 339.381 | 339.381 | 384.975 | -45.594 | -11.84 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.089 | 325.089 | 366.112 | -41.023 | -11.21 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 339.381 | 339.381 | 384.975 | -45.594 | -11.84 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.089 | 325.089 | 366.112 | -41.023 | -11.21 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 339.381 | 339.381 | 384.975 | -45.594 | -11.84 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 325.089 | 325.089 | 366.112 | -41.023 | -11.21 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt nands_fanout8 from 150 ps

build/paths/acsent_R_tt/nands_fanout8/nands_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 403.563 | 403.563 | 450.291 | -46.728 | -10.38 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 387.161 | 387.161 | 430.670 | -43.509 | -10.10 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 396.022 | 396.022 | 444.133 | -48.111 | -10.83 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 379.712 | 379.712 | 424.025 | -44.313 | -10.45 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 385.504 | 385.504 | 424.978 | -39.474 | -9.29 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 373.437 | 373.437 | 410.321 | -36.884 | -8.99 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 385.504 | 385.504 | 424.978 | -39.474 | -9.29 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 373.437 | 373.437 | 410.321 | -36.884 | -8.99 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 385.504 | 385.504 | 424.978 | -39.474 | -9.29 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 373.437 | 373.437 | 410.321 | -36.884 | -8.99 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt nands_fanout8 from 320 ps

build/paths/acsent_R_tt/nands_fanout8/nands_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 444.594 | 444.594 | 489.146 | -44.552 | -9.11 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 432.277 | 432.277 | 475.979 | -43.702 | -9.18 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 437.053 | 437.053 | 482.981 | -45.928 | -9.51 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 424.828 | 424.828 | 469.356 | -44.528 | -9.49 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 426.535 | 426.535 | 463.826 | -37.291 | -8.04 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 418.552 | 418.552 | 455.623 | -37.071 | -8.14 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 426.535 | 426.535 | 463.826 | -37.291 | -8.04 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 418.552 | 418.552 | 455.623 | -37.071 | -8.14 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 426.535 | 426.535 | 463.826 | -37.291 | -8.04 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 418.552 | 418.552 | 455.623 | -37.071 | -8.14 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_R_tt inverters_fanout16 from 10 ps

build/paths/acsent_R_tt/inverters_fanout16/inverters_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 415.561 | 415.561 | 488.767 | -73.206 | -14.98 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 423.239 | 423.239 | 498.870 | -75.631 | -15.16 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 408.384 | 408.384 | 482.072 | -73.688 | -15.29 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 415.435 | 415.435 | 491.559 | -76.124 | -15.49 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 403.384 | 403.384 | 469.287 | -65.903 | -14.04 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 410.376 | 410.376 | 476.900 | -66.524 | -13.95 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 403.384 | 403.384 | 469.287 | -65.903 | -14.04 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 410.376 | 410.376 | 476.900 | -66.524 | -13.95 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 403.384 | 403.384 | 469.287 | -65.903 | -14.04 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 410.376 | 410.376 | 476.900 | -66.524 | -13.95 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.002 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt inverters_fanout16 from 150 ps

build/paths/acsent_R_tt/inverters_fanout16/inverters_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 465.562 | 465.562 | 532.358 | -66.796 | -12.55 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 474.963 | 474.963 | 543.660 | -68.697 | -12.64 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 458.385 | 458.385 | 525.659 | -67.274 | -12.80 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 467.159 | 467.159 | 536.356 | -69.197 | -12.90 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 453.385 | 453.385 | 512.874 | -59.489 | -11.60 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 462.099 | 462.099 | 521.698 | -59.599 | -11.42 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 453.385 | 453.385 | 512.874 | -59.489 | -11.60 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 462.099 | 462.099 | 521.698 | -59.599 | -11.42 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 453.385 | 453.385 | 512.874 | -59.489 | -11.60 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 462.099 | 462.099 | 521.698 | -59.599 | -11.42 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt inverters_fanout16 from 320 ps

build/paths/acsent_R_tt/inverters_fanout16/inverters_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 515.669 | 515.669 | 578.944 | -63.275 | -10.93 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 530.314 | 530.314 | 594.585 | -64.271 | -10.81 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 508.491 | 508.491 | 572.257 | -63.766 | -11.14 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 522.510 | 522.510 | 587.270 | -64.760 | -11.03 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 503.491 | 503.491 | 559.464 | -55.973 | -10.00 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 517.450 | 517.450 | 572.603 | -55.153 | -9.63 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 503.491 | 503.491 | 559.464 | -55.973 | -10.00 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 517.450 | 517.450 | 572.603 | -55.153 | -9.63 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 503.491 | 503.491 | 559.464 | -55.973 | -10.00 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 517.450 | 517.450 | 572.603 | -55.153 | -9.63 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt nands_fanout16 from 10 ps

build/paths/acsent_R_tt/nands_fanout16/nands_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 665.674 | 665.674 | 787.377 | -121.703 | -15.46 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 629.536 | 629.536 | 743.242 | -113.706 | -15.30 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 656.846 | 656.846 | 780.096 | -123.250 | -15.80 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 620.709 | 620.709 | 734.431 | -113.722 | -15.48 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 641.588 | 641.588 | 748.030 | -106.442 | -14.23 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 613.005 | 613.005 | 713.415 | -100.410 | -14.07 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 641.588 | 641.588 | 748.030 | -106.442 | -14.23 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 613.005 | 613.005 | 713.415 | -100.410 | -14.07 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 641.588 | 641.588 | 748.030 | -106.442 | -14.23 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 613.005 | 613.005 | 713.415 | -100.410 | -14.07 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at r5_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt nands_fanout16 from 150 ps

build/paths/acsent_R_tt/nands_fanout16/nands_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 712.222 | 712.222 | 828.404 | -116.182 | -14.02 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 678.051 | 678.051 | 788.271 | -110.220 | -13.98 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 703.394 | 703.394 | 821.128 | -117.734 | -14.34 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 669.225 | 669.225 | 779.441 | -110.216 | -14.14 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 688.136 | 688.136 | 789.062 | -100.926 | -12.79 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 661.521 | 661.521 | 758.404 | -96.883 | -12.77 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 688.136 | 688.136 | 789.062 | -100.926 | -12.79 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 661.521 | 661.521 | 758.404 | -96.883 | -12.77 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 688.136 | 688.136 | 789.062 | -100.926 | -12.79 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 661.521 | 661.521 | 758.404 | -96.883 | -12.77 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt nands_fanout16 from 320 ps

build/paths/acsent_R_tt/nands_fanout16/nands_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 767.569 | 767.569 | 876.511 | -108.942 | -12.43 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 736.408 | 736.408 | 841.695 | -105.287 | -12.51 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 758.741 | 758.741 | 869.245 | -110.504 | -12.71 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 727.582 | 727.582 | 832.893 | -105.311 | -12.64 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 743.483 | 743.483 | 837.180 | -93.697 | -11.19 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 719.878 | 719.878 | 811.830 | -91.952 | -11.33 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 743.483 | 743.483 | 837.180 | -93.697 | -11.19 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 719.878 | 719.878 | 811.830 | -91.952 | -11.33 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 743.483 | 743.483 | 837.180 | -93.697 | -11.19 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 719.878 | 719.878 | 811.830 | -91.952 | -11.33 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_R_tt inverters_fanout32 from 10 ps

build/paths/acsent_R_tt/inverters_fanout32/inverters_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 791.718 | 791.718 | 950.710 | -158.992 | -16.72 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 806.543 | 806.543 | 969.969 | -163.426 | -16.85 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 783.312 | 783.312 | 941.966 | -158.654 | -16.84 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 797.235 | 797.235 | 960.117 | -162.882 | -16.96 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 775.971 | 775.971 | 920.441 | -144.470 | -15.70 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 789.934 | 789.934 | 935.666 | -145.732 | -15.58 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 775.971 | 775.971 | 920.441 | -144.470 | -15.70 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 789.934 | 789.934 | 935.666 | -145.732 | -15.58 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 775.971 | 775.971 | 920.441 | -144.470 | -15.70 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 789.934 | 789.934 | 935.666 | -145.732 | -15.58 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (rise min at r5_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt inverters_fanout32 from 150 ps

build/paths/acsent_R_tt/inverters_fanout32/inverters_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 840.623 | 840.623 | 994.961 | -154.338 | -15.51 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 855.808 | 855.808 | 1015.239 | -159.431 | -15.70 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 832.218 | 832.218 | 986.214 | -153.996 | -15.61 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 846.499 | 846.499 | 1005.384 | -158.885 | -15.80 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 824.876 | 824.876 | 964.688 | -139.812 | -14.49 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 839.198 | 839.198 | 980.932 | -141.734 | -14.45 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 824.876 | 824.876 | 964.688 | -139.812 | -14.49 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 839.198 | 839.198 | 980.932 | -141.734 | -14.45 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 824.876 | 824.876 | 964.688 | -139.812 | -14.49 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 839.198 | 839.198 | 980.932 | -141.734 | -14.45 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (rise min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt inverters_fanout32 from 320 ps

build/paths/acsent_R_tt/inverters_fanout32/inverters_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 900.461 | 900.461 | 1047.585 | -147.124 | -14.04 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 918.746 | 918.746 | 1069.545 | -150.799 | -14.10 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 892.055 | 892.055 | 1038.860 | -146.805 | -14.13 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 909.438 | 909.438 | 1059.691 | -150.253 | -14.18 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 884.714 | 884.714 | 1017.332 | -132.618 | -13.04 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 902.137 | 902.137 | 1035.239 | -133.102 | -12.86 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 884.714 | 884.714 | 1017.332 | -132.618 | -13.04 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 902.137 | 902.137 | 1035.239 | -133.102 | -12.86 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 884.714 | 884.714 | 1017.332 | -132.618 | -13.04 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 902.137 | 902.137 | 1035.239 | -133.102 | -12.86 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt nands_fanout32 from 10 ps

build/paths/acsent_R_tt/nands_fanout32/nands_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1276.086 | 1276.086 | 1537.469 | -261.383 | -17.00 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1208.314 | 1208.314 | 1448.163 | -239.849 | -16.56 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1265.669 | 1265.669 | 1528.625 | -262.956 | -17.20 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1197.437 | 1197.437 | 1434.204 | -236.767 | -16.51 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1242.395 | 1242.395 | 1474.118 | -231.723 | -15.72 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1187.731 | 1187.731 | 1407.455 | -219.724 | -15.61 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1242.395 | 1242.395 | 1474.118 | -231.723 | -15.72 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1187.731 | 1187.731 | 1407.455 | -219.724 | -15.61 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1242.395 | 1242.395 | 1474.118 | -231.723 | -15.72 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1187.731 | 1187.731 | 1407.455 | -219.724 | -15.61 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (fall min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt nands_fanout32 from 150 ps

build/paths/acsent_R_tt/nands_fanout32/nands_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1319.849 | 1319.849 | 1578.690 | -258.841 | -16.40 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1255.068 | 1255.068 | 1493.422 | -238.354 | -15.96 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1309.431 | 1309.431 | 1569.842 | -260.411 | -16.59 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1244.191 | 1244.191 | 1479.474 | -235.283 | -15.90 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1286.158 | 1286.158 | 1515.329 | -229.171 | -15.12 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1234.484 | 1234.484 | 1452.708 | -218.224 | -15.02 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1286.158 | 1286.158 | 1515.329 | -229.171 | -15.12 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1234.484 | 1234.484 | 1452.708 | -218.224 | -15.02 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1286.158 | 1286.158 | 1515.329 | -229.171 | -15.12 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1234.484 | 1234.484 | 1452.708 | -218.224 | -15.02 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at r3_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt nands_fanout32 from 320 ps

build/paths/acsent_R_tt/nands_fanout32/nands_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1378.926 | 1378.926 | 1628.729 | -249.803 | -15.34 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1316.268 | 1316.268 | 1548.360 | -232.092 | -14.99 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1368.508 | 1368.508 | 1619.893 | -251.385 | -15.52 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1305.392 | 1305.392 | 1534.413 | -229.021 | -14.93 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1345.235 | 1345.235 | 1565.380 | -220.145 | -14.06 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.685 | 1295.685 | 1507.633 | -211.948 | -14.06 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1345.235 | 1345.235 | 1565.380 | -220.145 | -14.06 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.685 | 1295.685 | 1507.633 | -211.948 | -14.06 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1345.235 | 1345.235 | 1565.380 | -220.145 | -14.06 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.685 | 1295.685 | 1507.633 | -211.948 | -14.06 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_R_tt nands_fanout40 from 10 ps

build/paths/acsent_R_tt/nands_fanout40/nands_fanout40.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1577.815 | 1577.815 | 1911.459 | -333.644 | -17.45 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1495.391 | 1495.391 | 1797.262 | -301.871 | -16.80 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1566.894 | 1566.894 | 1902.007 | -335.113 | -17.62 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1483.916 | 1483.916 | 1781.191 | -297.275 | -16.69 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1540.624 | 1540.624 | 1837.137 | -296.513 | -16.14 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1473.750 | 1473.750 | 1754.360 | -280.610 | -16.00 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1540.624 | 1540.624 | 1837.137 | -296.513 | -16.14 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1473.750 | 1473.750 | 1754.360 | -280.610 | -16.00 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1540.624 | 1540.624 | 1837.137 | -296.513 | -16.14 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1473.750 | 1473.750 | 1754.360 | -280.610 | -16.00 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_R_tt nands_fanout40 from 150 ps

build/paths/acsent_R_tt/nands_fanout40/nands_fanout40.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1620.518 | 1620.518 | 1952.684 | -332.166 | -17.01 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1541.441 | 1541.441 | 1842.597 | -301.156 | -16.34 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1609.597 | 1609.597 | 1943.224 | -333.627 | -17.17 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1529.966 | 1529.966 | 1826.520 | -296.554 | -16.24 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1583.327 | 1583.327 | 1878.355 | -295.028 | -15.71 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1519.800 | 1519.800 | 1799.684 | -279.884 | -15.55 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1583.327 | 1583.327 | 1878.355 | -295.028 | -15.71 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1519.800 | 1519.800 | 1799.684 | -279.884 | -15.55 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1583.327 | 1583.327 | 1878.355 | -295.028 | -15.71 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1519.800 | 1519.800 | 1799.684 | -279.884 | -15.55 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_R_tt nands_fanout40 from 320 ps

build/paths/acsent_R_tt/nands_fanout40/nands_fanout40.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1679.367 | 1679.367 | 2002.909 | -323.542 | -16.15 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1602.470 | 1602.470 | 1897.680 | -295.210 | -15.56 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1668.446 | 1668.446 | 1993.451 | -325.005 | -16.30 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1590.995 | 1590.995 | 1881.625 | -290.630 | -15.45 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1642.176 | 1642.176 | 1928.583 | -286.407 | -14.85 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1580.829 | 1580.829 | 1854.768 | -273.939 | -14.77 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1642.176 | 1642.176 | 1928.583 | -286.407 | -14.85 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1580.829 | 1580.829 | 1854.768 | -273.939 | -14.77 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1642.176 | 1642.176 | 1928.583 | -286.407 | -14.85 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1580.829 | 1580.829 | 1854.768 | -273.939 | -14.77 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_R_tt inverters_fanout64 from 10 ps

build/paths/acsent_R_tt/inverters_fanout64/inverters_fanout64.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1538.881 | 1538.881 | 1869.255 | -330.374 | -17.67 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1567.854 | 1567.854 | 1905.777 | -337.923 | -17.73 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1528.887 | 1528.887 | 1857.014 | -328.127 | -17.67 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1556.539 | 1556.539 | 1890.938 | -334.399 | -17.68 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1518.474 | 1518.474 | 1822.435 | -303.961 | -16.68 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1546.161 | 1546.161 | 1852.573 | -306.412 | -16.54 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1518.474 | 1518.474 | 1822.435 | -303.961 | -16.68 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1546.161 | 1546.161 | 1852.573 | -306.412 | -16.54 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1518.474 | 1518.474 | 1822.435 | -303.961 | -16.68 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1546.161 | 1546.161 | 1852.573 | -306.412 | -16.54 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (rise min at r4_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_R_tt inverters_fanout64 from 150 ps

build/paths/acsent_R_tt/inverters_fanout64/inverters_fanout64.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1585.140 | 1585.140 | 1913.617 | -328.477 | -17.17 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1614.643 | 1614.643 | 1951.221 | -336.578 | -17.25 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1575.146 | 1575.146 | 1901.384 | -326.238 | -17.16 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1603.328 | 1603.328 | 1936.375 | -333.047 | -17.20 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1564.732 | 1564.732 | 1866.802 | -302.070 | -16.18 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1592.951 | 1592.951 | 1898.010 | -305.059 | -16.07 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1564.732 | 1564.732 | 1866.802 | -302.070 | -16.18 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1592.951 | 1592.951 | 1898.010 | -305.059 | -16.07 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1564.732 | 1564.732 | 1866.802 | -302.070 | -16.18 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1592.951 | 1592.951 | 1898.010 | -305.059 | -16.07 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_R_tt inverters_fanout64 from 320 ps

build/paths/acsent_R_tt/inverters_fanout64/inverters_fanout64.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1647.830 | 1647.830 | 1967.448 | -319.618 | -16.25 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1677.927 | 1677.927 | 2006.341 | -328.414 | -16.37 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1637.836 | 1637.836 | 1955.202 | -317.366 | -16.23 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1666.613 | 1666.613 | 1991.502 | -324.889 | -16.31 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1627.422 | 1627.422 | 1920.625 | -293.203 | -15.27 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1656.235 | 1656.235 | 1953.134 | -296.899 | -15.20 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1627.422 | 1627.422 | 1920.625 | -293.203 | -15.27 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1656.235 | 1656.235 | 1953.134 | -296.899 | -15.20 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1627.422 | 1627.422 | 1920.625 | -293.203 | -15.27 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1656.235 | 1656.235 | 1953.134 | -296.899 | -15.20 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_L_tt inverters_fanout1 from 150 ps

build/paths/acsent_L_tt/inverters_fanout1/inverters_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 57.755 | 57.755 | 52.980 | +4.775 | +9.01 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 63.887 | 63.887 | 59.851 | +4.036 | +6.74 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 54.479 | 54.479 | 50.062 | +4.417 | +8.82 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 60.654 | 60.654 | 56.790 | +3.864 | +6.80 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (rise min at u3/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_L_tt inverters_fanout1 from 320 ps

build/paths/acsent_L_tt/inverters_fanout1/inverters_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 62.251 | 62.251 | 56.481 | +5.770 | +10.22 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 75.708 | 75.708 | 71.073 | +4.635 | +6.52 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 58.975 | 58.975 | 53.562 | +5.413 | +10.11 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 72.475 | 72.475 | 68.012 | +4.463 | +6.56 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_L_tt nands_fanout1 from 150 ps

build/paths/acsent_L_tt/nands_fanout1/nands_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 79.531 | 79.531 | 74.252 | +5.279 | +7.11 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 81.989 | 81.989 | 77.615 | +4.374 | +5.63 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 75.315 | 75.315 | 70.907 | +4.408 | +6.22 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 77.632 | 77.632 | 74.012 | +3.620 | +4.89 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.002 ps (rise min at u6/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_L_tt nands_fanout1 from 320 ps

build/paths/acsent_L_tt/nands_fanout1/nands_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 84.640 | 84.640 | 77.921 | +6.719 | +8.62 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 95.588 | 95.588 | 91.013 | +4.575 | +5.03 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 80.425 | 80.425 | 74.574 | +5.851 | +7.85 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 91.231 | 91.231 | 87.407 | +3.824 | +4.37 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (fall min at u3/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_L_tt inverters_fanout4 from 320 ps

build/paths/acsent_L_tt/inverters_fanout4/inverters_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 142.155 | 142.155 | 145.718 | -3.563 | -2.45 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 155.943 | 155.943 | 161.322 | -5.379 | -3.33 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 138.237 | 138.237 | 142.511 | -4.274 | -3.00 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 151.805 | 151.805 | 157.719 | -5.914 | -3.75 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 135.912 | 135.912 | 138.724 | -2.812 | -2.03 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 149.522 | 149.522 | 153.576 | -4.054 | -2.64 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 135.912 | 135.912 | 138.724 | -2.812 | -2.03 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 149.522 | 149.522 | 153.576 | -4.054 | -2.64 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 135.912 | 135.912 | 138.724 | -2.812 | -2.03 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 149.522 | 149.522 | 153.576 | -4.054 | -2.64 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt nands_fanout4 from 320 ps

build/paths/acsent_L_tt/nands_fanout4/nands_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 206.192 | 206.192 | 213.614 | -7.422 | -3.47 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 206.585 | 206.585 | 216.124 | -9.539 | -4.41 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 201.582 | 201.582 | 210.023 | -8.441 | -4.02 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 201.662 | 201.662 | 211.977 | -10.315 | -4.87 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 195.074 | 195.074 | 200.286 | -5.212 | -2.60 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 197.783 | 197.783 | 205.687 | -7.904 | -3.84 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 195.074 | 195.074 | 200.286 | -5.212 | -2.60 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 197.783 | 197.783 | 205.687 | -7.904 | -3.84 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 195.074 | 195.074 | 200.286 | -5.212 | -2.60 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 197.783 | 197.783 | 205.687 | -7.904 | -3.84 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt mixed_fanout4 from 320 ps

build/paths/acsent_L_tt/mixed_fanout4/mixed_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 200.296 | 200.296 | 200.824 | -0.528 | -0.26 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 230.116 | 230.116 | 236.020 | -5.904 | -2.50 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 196.406 | 196.406 | 197.512 | -1.106 | -0.56 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 226.509 | 226.509 | 233.153 | -6.644 | -2.85 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 178.268 | 178.268 | 175.369 | +2.899 | +1.65 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 206.726 | 206.726 | 208.884 | -2.158 | -1.03 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 178.268 | 178.268 | 175.369 | +2.899 | +1.65 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 206.726 | 206.726 | 208.884 | -2.158 | -1.03 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 178.268 | 178.268 | 175.369 | +2.899 | +1.65 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 206.726 | 206.726 | 208.884 | -2.158 | -1.03 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (fall max at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt inverters_fanout8 from 10 ps

build/paths/acsent_L_tt/inverters_fanout8/inverters_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 185.066 | 185.066 | 204.857 | -19.791 | -9.66 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 187.746 | 187.746 | 208.393 | -20.647 | -9.91 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 180.742 | 180.742 | 201.337 | -20.595 | -10.23 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 182.943 | 182.943 | 204.158 | -21.215 | -10.39 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 177.765 | 177.765 | 195.502 | -17.737 | -9.07 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.918 | 179.918 | 197.692 | -17.774 | -8.99 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 177.765 | 177.765 | 195.502 | -17.737 | -9.07 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.918 | 179.918 | 197.692 | -17.774 | -8.99 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 177.765 | 177.765 | 195.502 | -17.737 | -9.07 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 179.918 | 179.918 | 197.692 | -17.774 | -8.99 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (fall min at r6_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt inverters_fanout8 from 150 ps

build/paths/acsent_L_tt/inverters_fanout8/inverters_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 217.544 | 217.544 | 234.091 | -16.547 | -7.07 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 225.092 | 225.092 | 243.043 | -17.951 | -7.39 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 213.220 | 213.220 | 230.568 | -17.348 | -7.52 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 220.288 | 220.288 | 238.814 | -18.526 | -7.76 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 210.243 | 210.243 | 224.742 | -14.499 | -6.45 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 217.263 | 217.263 | 232.354 | -15.091 | -6.49 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 210.243 | 210.243 | 224.742 | -14.499 | -6.45 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 217.263 | 217.263 | 232.354 | -15.091 | -6.49 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 210.243 | 210.243 | 224.742 | -14.499 | -6.45 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 217.263 | 217.263 | 232.354 | -15.091 | -6.49 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt inverters_fanout8 from 320 ps

build/paths/acsent_L_tt/inverters_fanout8/inverters_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 238.312 | 238.312 | 253.812 | -15.500 | -6.11 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 252.569 | 252.569 | 270.689 | -18.120 | -6.69 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 233.988 | 233.988 | 250.291 | -16.303 | -6.51 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 247.765 | 247.765 | 266.456 | -18.691 | -7.01 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.011 | 231.011 | 244.456 | -13.445 | -5.50 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 244.740 | 244.740 | 259.987 | -15.247 | -5.86 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.011 | 231.011 | 244.456 | -13.445 | -5.50 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 244.740 | 244.740 | 259.987 | -15.247 | -5.86 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 231.011 | 231.011 | 244.456 | -13.445 | -5.50 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 244.740 | 244.740 | 259.987 | -15.247 | -5.86 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt nands_fanout8 from 10 ps

build/paths/acsent_L_tt/nands_fanout8/nands_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 288.890 | 288.890 | 325.185 | -36.295 | -11.16 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 268.151 | 268.151 | 300.746 | -32.595 | -10.84 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 283.834 | 283.834 | 321.331 | -37.497 | -11.67 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 262.478 | 262.478 | 295.637 | -33.159 | -11.22 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.042 | 275.042 | 306.295 | -31.253 | -10.20 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 258.229 | 258.229 | 287.177 | -28.948 | -10.08 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.042 | 275.042 | 306.295 | -31.253 | -10.20 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 258.229 | 258.229 | 287.177 | -28.948 | -10.08 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.042 | 275.042 | 306.295 | -31.253 | -10.20 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 258.229 | 258.229 | 287.177 | -28.948 | -10.08 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (rise min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt nands_fanout8 from 150 ps

build/paths/acsent_L_tt/nands_fanout8/nands_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 324.220 | 324.220 | 355.596 | -31.376 | -8.82 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 306.629 | 306.629 | 337.275 | -30.646 | -9.09 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 319.164 | 319.164 | 351.754 | -32.590 | -9.26 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 300.957 | 300.957 | 332.168 | -31.211 | -9.40 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 310.372 | 310.372 | 336.710 | -26.338 | -7.82 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 296.708 | 296.708 | 323.697 | -26.989 | -8.34 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 310.372 | 310.372 | 336.710 | -26.338 | -7.82 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 296.708 | 296.708 | 323.697 | -26.989 | -8.34 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 310.372 | 310.372 | 336.710 | -26.338 | -7.82 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 296.708 | 296.708 | 323.697 | -26.989 | -8.34 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt nands_fanout8 from 320 ps

build/paths/acsent_L_tt/nands_fanout8/nands_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 348.741 | 348.741 | 379.076 | -30.335 | -8.00 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 337.837 | 337.837 | 369.843 | -32.006 | -8.65 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 343.685 | 343.685 | 375.223 | -31.538 | -8.41 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 332.164 | 332.164 | 364.741 | -32.577 | -8.93 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 334.893 | 334.893 | 360.187 | -25.294 | -7.02 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 327.915 | 327.915 | 356.243 | -28.328 | -7.95 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 334.893 | 334.893 | 360.187 | -25.294 | -7.02 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 327.915 | 327.915 | 356.243 | -28.328 | -7.95 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 334.893 | 334.893 | 360.187 | -25.294 | -7.02 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 327.915 | 327.915 | 356.243 | -28.328 | -7.95 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_L_tt inverters_fanout16 from 10 ps

build/paths/acsent_L_tt/inverters_fanout16/inverters_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 341.833 | 341.833 | 391.302 | -49.469 | -12.64 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 346.715 | 346.715 | 397.729 | -51.014 | -12.83 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 337.030 | 337.030 | 387.294 | -50.264 | -12.98 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 340.956 | 340.956 | 392.346 | -51.390 | -13.10 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 333.109 | 333.109 | 377.946 | -44.837 | -11.86 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 336.929 | 336.929 | 382.162 | -45.233 | -11.84 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 333.109 | 333.109 | 377.946 | -44.837 | -11.86 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 336.929 | 336.929 | 382.162 | -45.233 | -11.84 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 333.109 | 333.109 | 377.946 | -44.837 | -11.86 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 336.929 | 336.929 | 382.162 | -45.233 | -11.84 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at r6_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt inverters_fanout16 from 150 ps

build/paths/acsent_L_tt/inverters_fanout16/inverters_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 381.315 | 381.315 | 425.556 | -44.241 | -10.40 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 389.484 | 389.484 | 435.494 | -46.010 | -10.57 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 376.511 | 376.511 | 421.552 | -45.041 | -10.68 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 383.726 | 383.726 | 430.110 | -46.384 | -10.78 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 372.590 | 372.590 | 412.206 | -39.616 | -9.61 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 379.698 | 379.698 | 419.933 | -40.235 | -9.58 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 372.590 | 372.590 | 412.206 | -39.616 | -9.61 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 379.698 | 379.698 | 419.933 | -40.235 | -9.58 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 372.590 | 372.590 | 412.206 | -39.616 | -9.61 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 379.698 | 379.698 | 419.933 | -40.235 | -9.58 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt inverters_fanout16 from 320 ps

build/paths/acsent_L_tt/inverters_fanout16/inverters_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 413.183 | 413.183 | 455.773 | -42.590 | -9.34 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 428.617 | 428.617 | 474.119 | -45.502 | -9.60 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 408.379 | 408.379 | 451.769 | -43.390 | -9.60 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 422.858 | 422.858 | 468.748 | -45.890 | -9.79 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 404.458 | 404.458 | 442.422 | -37.964 | -8.58 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 418.831 | 418.831 | 458.563 | -39.732 | -8.66 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 404.458 | 404.458 | 442.422 | -37.964 | -8.58 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 418.831 | 418.831 | 458.563 | -39.732 | -8.66 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 404.458 | 404.458 | 442.422 | -37.964 | -8.58 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 418.831 | 418.831 | 458.563 | -39.732 | -8.66 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt nands_fanout16 from 10 ps

build/paths/acsent_L_tt/nands_fanout16/nands_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 539.618 | 539.618 | 624.875 | -85.257 | -13.64 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 498.999 | 498.999 | 576.808 | -77.809 | -13.49 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 534.116 | 534.116 | 620.682 | -86.566 | -13.95 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 492.356 | 492.356 | 569.538 | -77.182 | -13.55 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 522.001 | 522.001 | 596.028 | -74.027 | -12.42 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 488.058 | 488.058 | 559.904 | -71.846 | -12.83 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 522.001 | 522.001 | 596.028 | -74.027 | -12.42 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 488.058 | 488.058 | 559.904 | -71.846 | -12.83 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 522.001 | 522.001 | 596.028 | -74.027 | -12.42 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 488.058 | 488.058 | 559.904 | -71.846 | -12.83 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt nands_fanout16 from 150 ps

build/paths/acsent_L_tt/nands_fanout16/nands_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 578.472 | 578.472 | 657.794 | -79.322 | -12.06 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 540.232 | 540.232 | 614.886 | -74.654 | -12.14 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 572.970 | 572.970 | 653.570 | -80.600 | -12.33 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 533.589 | 533.589 | 607.630 | -74.041 | -12.19 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 560.855 | 560.855 | 628.918 | -68.063 | -10.82 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 529.292 | 529.292 | 597.978 | -68.686 | -11.49 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 560.855 | 560.855 | 628.918 | -68.063 | -10.82 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 529.292 | 529.292 | 597.978 | -68.686 | -11.49 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 560.855 | 560.855 | 628.918 | -68.063 | -10.82 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 529.292 | 529.292 | 597.978 | -68.686 | -11.49 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at r4_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt nands_fanout16 from 320 ps

build/paths/acsent_L_tt/nands_fanout16/nands_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 616.070 | 616.070 | 692.291 | -76.221 | -11.01 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 583.409 | 583.409 | 657.879 | -74.470 | -11.32 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 610.568 | 610.568 | 688.082 | -77.514 | -11.27 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 576.766 | 576.766 | 650.587 | -73.821 | -11.35 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 598.453 | 598.453 | 663.432 | -64.979 | -9.79 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 572.469 | 572.469 | 640.939 | -68.470 | -10.68 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 598.453 | 598.453 | 663.432 | -64.979 | -9.79 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 572.469 | 572.469 | 640.939 | -68.470 | -10.68 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 598.453 | 598.453 | 663.432 | -64.979 | -9.79 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 572.469 | 572.469 | 640.939 | -68.470 | -10.68 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_L_tt inverters_fanout32 from 10 ps

build/paths/acsent_L_tt/inverters_fanout32/inverters_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 652.699 | 652.699 | 762.384 | -109.685 | -14.39 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 661.304 | 661.304 | 774.176 | -112.872 | -14.58 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 647.386 | 647.386 | 757.780 | -110.394 | -14.57 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 654.469 | 654.469 | 766.613 | -112.144 | -14.63 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 642.168 | 642.168 | 742.862 | -100.694 | -13.55 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 649.072 | 649.072 | 751.064 | -101.992 | -13.58 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 642.168 | 642.168 | 742.862 | -100.694 | -13.55 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 649.072 | 649.072 | 751.064 | -101.992 | -13.58 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 642.168 | 642.168 | 742.862 | -100.694 | -13.55 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 649.072 | 649.072 | 751.064 | -101.992 | -13.58 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (fall min at r6_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt inverters_fanout32 from 150 ps

build/paths/acsent_L_tt/inverters_fanout32/inverters_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 694.057 | 694.057 | 797.990 | -103.933 | -13.02 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 704.258 | 704.258 | 812.484 | -108.226 | -13.32 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 688.745 | 688.745 | 793.389 | -104.644 | -13.19 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 697.424 | 697.424 | 804.898 | -107.474 | -13.35 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 683.527 | 683.527 | 778.471 | -94.944 | -12.20 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 692.027 | 692.027 | 789.350 | -97.323 | -12.33 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 683.527 | 683.527 | 778.471 | -94.944 | -12.20 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 692.027 | 692.027 | 789.350 | -97.323 | -12.33 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 683.527 | 683.527 | 778.471 | -94.944 | -12.20 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 692.027 | 692.027 | 789.350 | -97.323 | -12.33 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt inverters_fanout32 from 320 ps

build/paths/acsent_L_tt/inverters_fanout32/inverters_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 739.536 | 739.536 | 838.271 | -98.735 | -11.78 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 755.646 | 755.646 | 858.067 | -102.421 | -11.94 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 734.224 | 734.224 | 833.669 | -99.445 | -11.93 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 748.812 | 748.812 | 850.512 | -101.700 | -11.96 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 729.006 | 729.006 | 818.751 | -89.745 | -10.96 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 743.415 | 743.415 | 834.967 | -91.552 | -10.96 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 729.006 | 729.006 | 818.751 | -89.745 | -10.96 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 743.415 | 743.415 | 834.967 | -91.552 | -10.96 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 729.006 | 729.006 | 818.751 | -89.745 | -10.96 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 743.415 | 743.415 | 834.967 | -91.552 | -10.96 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt nands_fanout32 from 10 ps

build/paths/acsent_L_tt/nands_fanout32/nands_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1034.724 | 1034.724 | 1221.823 | -187.099 | -15.31 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 957.857 | 957.857 | 1121.416 | -163.559 | -14.59 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1028.602 | 1028.602 | 1217.212 | -188.610 | -15.50 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 949.766 | 949.766 | 1111.280 | -161.514 | -14.53 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1010.613 | 1010.613 | 1175.554 | -164.941 | -14.03 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 945.725 | 945.725 | 1105.325 | -159.600 | -14.44 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1010.613 | 1010.613 | 1175.554 | -164.941 | -14.03 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 945.725 | 945.725 | 1105.325 | -159.600 | -14.44 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1010.613 | 1010.613 | 1175.554 | -164.941 | -14.03 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 945.725 | 945.725 | 1105.325 | -159.600 | -14.44 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt nands_fanout32 from 150 ps

build/paths/acsent_L_tt/nands_fanout32/nands_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1071.768 | 1071.768 | 1255.157 | -183.389 | -14.61 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 997.838 | 997.838 | 1159.669 | -161.831 | -13.95 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1065.646 | 1065.646 | 1250.550 | -184.904 | -14.79 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 989.747 | 989.747 | 1149.541 | -159.794 | -13.90 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1047.657 | 1047.657 | 1208.888 | -161.231 | -13.34 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 985.705 | 985.705 | 1143.583 | -157.878 | -13.81 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1047.657 | 1047.657 | 1208.888 | -161.231 | -13.34 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 985.705 | 985.705 | 1143.583 | -157.878 | -13.81 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1047.657 | 1047.657 | 1208.888 | -161.231 | -13.34 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 985.705 | 985.705 | 1143.583 | -157.878 | -13.81 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (rise min at r6_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt nands_fanout32 from 320 ps

build/paths/acsent_L_tt/nands_fanout32/nands_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1119.022 | 1119.022 | 1294.930 | -175.908 | -13.58 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1048.127 | 1048.127 | 1206.199 | -158.072 | -13.10 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1112.900 | 1112.900 | 1290.312 | -177.412 | -13.75 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1040.036 | 1040.036 | 1196.069 | -156.033 | -13.05 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.911 | 1094.911 | 1248.647 | -153.736 | -12.31 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.994 | 1035.994 | 1190.111 | -154.117 | -12.95 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.911 | 1094.911 | 1248.647 | -153.736 | -12.31 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.994 | 1035.994 | 1190.111 | -154.117 | -12.95 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.911 | 1094.911 | 1248.647 | -153.736 | -12.31 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.994 | 1035.994 | 1190.111 | -154.117 | -12.95 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_L_tt nands_fanout40 from 10 ps

build/paths/acsent_L_tt/nands_fanout40/nands_fanout40.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1286.407 | 1286.407 | 1519.671 | -233.264 | -15.35 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1189.549 | 1189.549 | 1392.034 | -202.485 | -14.55 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1280.122 | 1280.122 | 1514.914 | -234.792 | -15.50 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1180.976 | 1180.976 | 1380.952 | -199.976 | -14.48 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1259.630 | 1259.630 | 1465.344 | -205.714 | -14.04 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1177.407 | 1177.407 | 1378.036 | -200.629 | -14.56 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1259.630 | 1259.630 | 1465.344 | -205.714 | -14.04 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1177.407 | 1177.407 | 1378.036 | -200.629 | -14.56 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1259.630 | 1259.630 | 1465.344 | -205.714 | -14.04 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1177.407 | 1177.407 | 1378.036 | -200.629 | -14.56 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.002 ps (fall min at r4_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_L_tt nands_fanout40 from 150 ps

build/paths/acsent_L_tt/nands_fanout40/nands_fanout40.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1322.384 | 1322.384 | 1552.964 | -230.580 | -14.85 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1228.864 | 1228.864 | 1430.229 | -201.365 | -14.08 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1316.099 | 1316.099 | 1548.207 | -232.108 | -14.99 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1220.292 | 1220.292 | 1419.155 | -198.863 | -14.01 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.607 | 1295.607 | 1498.632 | -203.025 | -13.55 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1216.722 | 1216.722 | 1416.245 | -199.523 | -14.09 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.607 | 1295.607 | 1498.632 | -203.025 | -13.55 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1216.722 | 1216.722 | 1416.245 | -199.523 | -14.09 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1295.607 | 1295.607 | 1498.632 | -203.025 | -13.55 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1216.722 | 1216.722 | 1416.245 | -199.523 | -14.09 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_L_tt nands_fanout40 from 320 ps

build/paths/acsent_L_tt/nands_fanout40/nands_fanout40.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1373.389 | 1373.389 | 1593.338 | -219.949 | -13.80 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1281.515 | 1281.515 | 1477.126 | -195.611 | -13.24 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1367.105 | 1367.105 | 1588.581 | -221.476 | -13.94 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1272.943 | 1272.943 | 1466.052 | -193.109 | -13.17 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1346.612 | 1346.612 | 1539.010 | -192.398 | -12.50 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1269.374 | 1269.374 | 1463.136 | -193.762 | -13.24 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1346.612 | 1346.612 | 1539.010 | -192.398 | -12.50 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1269.374 | 1269.374 | 1463.136 | -193.762 | -13.24 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1346.612 | 1346.612 | 1539.010 | -192.398 | -12.50 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1269.374 | 1269.374 | 1463.136 | -193.762 | -13.24 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_L_tt inverters_fanout64 from 10 ps

build/paths/acsent_L_tt/inverters_fanout64/inverters_fanout64.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1268.204 | 1268.204 | 1500.653 | -232.449 | -15.49 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1283.845 | 1283.845 | 1522.574 | -238.729 | -15.68 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1262.190 | 1262.190 | 1495.687 | -233.497 | -15.61 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1275.479 | 1275.479 | 1510.827 | -235.348 | -15.58 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1255.232 | 1255.232 | 1472.681 | -217.449 | -14.77 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1268.220 | 1268.220 | 1488.750 | -220.530 | -14.81 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1255.232 | 1255.232 | 1472.681 | -217.449 | -14.77 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1268.220 | 1268.220 | 1488.750 | -220.530 | -14.81 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1255.232 | 1255.232 | 1472.681 | -217.449 | -14.77 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1268.220 | 1268.220 | 1488.750 | -220.530 | -14.81 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_L_tt inverters_fanout64 from 150 ps

build/paths/acsent_L_tt/inverters_fanout64/inverters_fanout64.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1306.892 | 1306.892 | 1536.459 | -229.567 | -14.94 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1324.016 | 1324.016 | 1560.817 | -236.801 | -15.17 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1300.878 | 1300.878 | 1531.496 | -230.618 | -15.06 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1315.649 | 1315.649 | 1549.054 | -233.405 | -15.07 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1293.920 | 1293.920 | 1508.475 | -214.555 | -14.22 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1308.390 | 1308.390 | 1526.976 | -218.586 | -14.31 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1293.920 | 1293.920 | 1508.475 | -214.555 | -14.22 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1308.390 | 1308.390 | 1526.976 | -218.586 | -14.31 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1293.920 | 1293.920 | 1508.475 | -214.555 | -14.22 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1308.390 | 1308.390 | 1526.976 | -218.586 | -14.31 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_L_tt inverters_fanout64 from 320 ps

build/paths/acsent_L_tt/inverters_fanout64/inverters_fanout64.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1358.038 | 1358.038 | 1579.642 | -221.604 | -14.03 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1378.189 | 1378.189 | 1607.627 | -229.438 | -14.27 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1352.025 | 1352.025 | 1574.678 | -222.653 | -14.14 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1369.823 | 1369.823 | 1595.886 | -226.063 | -14.17 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1345.067 | 1345.067 | 1551.668 | -206.601 | -13.31 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1362.564 | 1362.564 | 1573.801 | -211.237 | -13.42 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1345.067 | 1345.067 | 1551.668 | -206.601 | -13.31 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1362.564 | 1362.564 | 1573.801 | -211.237 | -13.42 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1345.067 | 1345.067 | 1551.668 | -206.601 | -13.31 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1362.564 | 1362.564 | 1573.801 | -211.237 | -13.42 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_SL_tt inverters_fanout1 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout1/inverters_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 46.484 | 46.484 | 41.548 | +4.936 | +11.88 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 55.162 | 55.162 | 51.113 | +4.049 | +7.92 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 43.832 | 43.832 | 39.284 | +4.548 | +11.58 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 52.426 | 52.426 | 48.640 | +3.786 | +7.78 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_SL_tt inverters_fanout1 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout1/inverters_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 47.575 | 47.575 | 41.538 | +6.037 | +14.53 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 66.400 | 66.400 | 62.074 | +4.326 | +6.97 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 44.923 | 44.923 | 39.281 | +5.642 | +14.36 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 63.663 | 63.663 | 59.601 | +4.062 | +6.81 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (fall min at u4/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_SL_tt nands_fanout1 from 150 ps

build/paths/acsent_SL_tt/nands_fanout1/nands_fanout1.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 65.898 | 65.898 | 59.649 | +6.249 | +10.48 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 69.003 | 69.003 | 65.284 | +3.719 | +5.70 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 62.683 | 62.683 | 57.181 | +5.502 | +9.62 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 65.383 | 65.383 | 62.370 | +3.013 | +4.83 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (fall min at u5/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_SL_tt nands_fanout1 from 320 ps

build/paths/acsent_SL_tt/nands_fanout1/nands_fanout1.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 68.465 | 68.465 | 60.136 | +8.329 | +13.85 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 80.965 | 80.965 | 77.430 | +3.535 | +4.57 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 65.249 | 65.249 | 57.666 | +7.583 | +13.15 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 77.346 | 77.346 | 74.520 | +2.826 | +3.79 |

SDF written and read back with no warning: min and max arrivals at 20 pins, largest change 0.001 ps (rise min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (2): every one a port.

## acsent_SL_tt inverters_fanout4 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout4/inverters_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 116.316 | 116.316 | 117.398 | -1.082 | -0.92 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 134.843 | 134.843 | 137.821 | -2.978 | -2.16 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 113.239 | 113.239 | 115.024 | -1.785 | -1.55 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 131.305 | 131.305 | 134.917 | -3.612 | -2.68 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.073 | 111.073 | 111.787 | -0.714 | -0.64 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.140 | 129.140 | 131.441 | -2.301 | -1.75 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.073 | 111.073 | 111.787 | -0.714 | -0.64 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.140 | 129.140 | 131.441 | -2.301 | -1.75 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.073 | 111.073 | 111.787 | -0.714 | -0.64 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.140 | 129.140 | 131.441 | -2.301 | -1.75 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt nands_fanout4 from 320 ps

build/paths/acsent_SL_tt/nands_fanout4/nands_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 170.459 | 170.459 | 175.655 | -5.196 | -2.96 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 172.653 | 172.653 | 181.020 | -8.367 | -4.62 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 167.060 | 167.060 | 173.120 | -6.060 | -3.50 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 168.526 | 168.526 | 177.581 | -9.055 | -5.10 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 161.123 | 161.123 | 164.735 | -3.612 | -2.19 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 165.439 | 165.439 | 172.893 | -7.454 | -4.31 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 161.123 | 161.123 | 164.735 | -3.612 | -2.19 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 165.439 | 165.439 | 172.893 | -7.454 | -4.31 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 161.123 | 161.123 | 164.735 | -3.612 | -2.19 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 165.439 | 165.439 | 172.893 | -7.454 | -4.31 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt mixed_fanout4 from 320 ps

build/paths/acsent_SL_tt/mixed_fanout4/mixed_fanout4.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 164.363 | 164.363 | 163.668 | +0.695 | +0.42 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 198.207 | 198.207 | 201.467 | -3.260 | -1.62 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 160.894 | 160.894 | 160.980 | -0.086 | -0.05 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 195.265 | 195.265 | 199.236 | -3.971 | -1.99 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 145.347 | 145.347 | 142.620 | +2.727 | +1.91 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 177.676 | 177.676 | 178.464 | -0.788 | -0.44 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 145.347 | 145.347 | 142.620 | +2.727 | +1.91 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 177.676 | 177.676 | 178.464 | -0.788 | -0.44 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 145.347 | 145.347 | 142.620 | +2.727 | +1.91 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 177.676 | 177.676 | 178.464 | -0.788 | -0.44 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt inverters_fanout8 from 10 ps

build/paths/acsent_SL_tt/inverters_fanout8/inverters_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 160.358 | 160.358 | 174.562 | -14.204 | -8.14 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 162.247 | 162.247 | 176.990 | -14.743 | -8.33 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 157.084 | 157.084 | 172.067 | -14.983 | -8.71 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 158.193 | 158.193 | 173.532 | -15.339 | -8.84 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 154.449 | 154.449 | 167.229 | -12.780 | -7.64 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 155.479 | 155.479 | 168.398 | -12.919 | -7.67 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 154.449 | 154.449 | 167.229 | -12.780 | -7.64 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 155.479 | 155.479 | 168.398 | -12.919 | -7.67 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 154.449 | 154.449 | 167.229 | -12.780 | -7.64 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 155.479 | 155.479 | 168.398 | -12.919 | -7.67 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt inverters_fanout8 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout8/inverters_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 184.700 | 184.700 | 196.111 | -11.411 | -5.82 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 192.836 | 192.836 | 205.632 | -12.796 | -6.22 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 181.426 | 181.426 | 193.616 | -12.190 | -6.30 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 188.781 | 188.781 | 202.175 | -13.394 | -6.62 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 178.792 | 178.792 | 188.778 | -9.986 | -5.29 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 186.068 | 186.068 | 197.031 | -10.963 | -5.56 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 178.792 | 178.792 | 188.778 | -9.986 | -5.29 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 186.068 | 186.068 | 197.031 | -10.963 | -5.56 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 178.792 | 178.792 | 188.778 | -9.986 | -5.29 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 186.068 | 186.068 | 197.031 | -10.963 | -5.56 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o2_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt inverters_fanout8 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout8/inverters_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 198.668 | 198.668 | 209.379 | -10.711 | -5.12 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 216.531 | 216.531 | 229.454 | -12.923 | -5.63 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 195.393 | 195.393 | 206.888 | -11.495 | -5.56 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 212.476 | 212.476 | 225.999 | -13.523 | -5.98 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 192.759 | 192.759 | 202.016 | -9.257 | -4.58 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 209.762 | 209.762 | 220.855 | -11.093 | -5.02 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 192.759 | 192.759 | 202.016 | -9.257 | -4.58 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 209.762 | 209.762 | 220.855 | -11.093 | -5.02 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 192.759 | 192.759 | 202.016 | -9.257 | -4.58 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 209.762 | 209.762 | 220.855 | -11.093 | -5.02 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt nands_fanout8 from 10 ps

build/paths/acsent_SL_tt/nands_fanout8/nands_fanout8.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 248.328 | 248.328 | 275.952 | -27.624 | -10.01 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 226.278 | 226.278 | 250.379 | -24.101 | -9.63 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 244.737 | 244.737 | 273.359 | -28.622 | -10.47 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 221.544 | 221.544 | 245.998 | -24.454 | -9.94 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 236.882 | 236.882 | 260.482 | -23.600 | -9.06 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 218.587 | 218.587 | 240.767 | -22.180 | -9.21 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 236.882 | 236.882 | 260.482 | -23.600 | -9.06 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 218.587 | 218.587 | 240.767 | -22.180 | -9.21 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 236.882 | 236.882 | 260.482 | -23.600 | -9.06 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 218.587 | 218.587 | 240.767 | -22.180 | -9.21 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt nands_fanout8 from 150 ps

build/paths/acsent_SL_tt/nands_fanout8/nands_fanout8.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 275.767 | 275.767 | 299.113 | -23.346 | -7.81 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 257.297 | 257.297 | 280.572 | -23.275 | -8.30 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 272.175 | 272.175 | 296.521 | -24.346 | -8.21 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 252.563 | 252.563 | 276.189 | -23.626 | -8.55 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 264.320 | 264.320 | 283.648 | -19.328 | -6.81 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 249.606 | 249.606 | 270.951 | -21.345 | -7.88 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 264.320 | 264.320 | 283.648 | -19.328 | -6.81 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 249.606 | 249.606 | 270.951 | -21.345 | -7.88 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 264.320 | 264.320 | 283.648 | -19.328 | -6.81 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 249.606 | 249.606 | 270.951 | -21.345 | -7.88 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (fall min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt nands_fanout8 from 320 ps

build/paths/acsent_SL_tt/nands_fanout8/nands_fanout8.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 294.068 | 294.068 | 315.704 | -21.636 | -6.85 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 283.333 | 283.333 | 307.462 | -24.129 | -7.85 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 290.477 | 290.477 | 313.112 | -22.635 | -7.23 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 278.599 | 278.599 | 303.079 | -24.480 | -8.08 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 282.621 | 282.621 | 300.238 | -17.617 | -5.87 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.642 | 275.642 | 297.838 | -22.196 | -7.45 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 282.621 | 282.621 | 300.238 | -17.617 | -5.87 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.642 | 275.642 | 297.838 | -22.196 | -7.45 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 282.621 | 282.621 | 300.238 | -17.617 | -5.87 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 275.642 | 275.642 | 297.838 | -22.196 | -7.45 |

SDF written and read back with no warning: min and max arrivals at 167 pins, largest change 0.002 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (51): every one a port.

## acsent_SL_tt inverters_fanout16 from 10 ps

build/paths/acsent_SL_tt/inverters_fanout16/inverters_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 296.877 | 296.877 | 333.504 | -36.627 | -10.98 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 299.857 | 299.857 | 337.739 | -37.882 | -11.22 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 293.370 | 293.370 | 330.922 | -37.552 | -11.35 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 295.058 | 295.058 | 333.227 | -38.169 | -11.45 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 290.062 | 290.062 | 323.471 | -33.409 | -10.33 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 291.562 | 291.562 | 325.663 | -34.101 | -10.47 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 290.062 | 290.062 | 323.471 | -33.409 | -10.33 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 291.562 | 291.562 | 325.663 | -34.101 | -10.47 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 290.062 | 290.062 | 323.471 | -33.409 | -10.33 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 291.562 | 291.562 | 325.663 | -34.101 | -10.47 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt inverters_fanout16 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout16/inverters_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 327.886 | 327.886 | 360.157 | -32.271 | -8.96 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 335.172 | 335.172 | 369.683 | -34.511 | -9.34 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 324.380 | 324.380 | 357.566 | -33.186 | -9.28 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 330.374 | 330.374 | 365.158 | -34.784 | -9.53 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 321.072 | 321.072 | 350.114 | -29.042 | -8.30 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 326.877 | 326.877 | 357.593 | -30.716 | -8.59 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 321.072 | 321.072 | 350.114 | -29.042 | -8.30 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 326.877 | 326.877 | 357.593 | -30.716 | -8.59 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 321.072 | 321.072 | 350.114 | -29.042 | -8.30 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 326.877 | 326.877 | 357.593 | -30.716 | -8.59 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt inverters_fanout16 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout16/inverters_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 350.510 | 350.510 | 381.202 | -30.692 | -8.05 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 367.128 | 367.128 | 401.021 | -33.893 | -8.45 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 347.004 | 347.004 | 378.609 | -31.605 | -8.35 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 362.330 | 362.330 | 396.500 | -34.170 | -8.62 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 343.696 | 343.696 | 371.159 | -27.463 | -7.40 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 358.833 | 358.833 | 388.944 | -30.111 | -7.74 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 343.696 | 343.696 | 371.159 | -27.463 | -7.40 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 358.833 | 358.833 | 388.944 | -30.111 | -7.74 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 343.696 | 343.696 | 371.159 | -27.463 | -7.40 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 358.833 | 358.833 | 388.944 | -30.111 | -7.74 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt nands_fanout16 from 10 ps

build/paths/acsent_SL_tt/nands_fanout16/nands_fanout16.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 464.884 | 464.884 | 530.732 | -65.848 | -12.41 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 421.878 | 421.878 | 478.881 | -57.003 | -11.90 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 461.085 | 461.085 | 528.134 | -67.049 | -12.70 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 416.114 | 416.114 | 472.954 | -56.840 | -12.02 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 449.872 | 449.872 | 507.057 | -57.185 | -11.28 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 413.945 | 413.945 | 469.139 | -55.194 | -11.76 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 449.872 | 449.872 | 507.057 | -57.185 | -11.28 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 413.945 | 413.945 | 469.139 | -55.194 | -11.76 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 449.872 | 449.872 | 507.057 | -57.185 | -11.28 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 413.945 | 413.945 | 469.139 | -55.194 | -11.76 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (fall min at r6_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt nands_fanout16 from 150 ps

build/paths/acsent_SL_tt/nands_fanout16/nands_fanout16.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 496.445 | 496.445 | 556.997 | -60.552 | -10.87 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 455.903 | 455.903 | 510.897 | -54.994 | -10.76 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 492.646 | 492.646 | 554.398 | -61.752 | -11.14 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 450.139 | 450.139 | 504.969 | -54.830 | -10.86 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 481.432 | 481.432 | 533.316 | -51.884 | -9.73 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 447.970 | 447.970 | 501.164 | -53.194 | -10.61 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 481.432 | 481.432 | 533.316 | -51.884 | -9.73 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 447.970 | 447.970 | 501.164 | -53.194 | -10.61 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 481.432 | 481.432 | 533.316 | -51.884 | -9.73 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 447.970 | 447.970 | 501.164 | -53.194 | -10.61 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.002 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt nands_fanout16 from 320 ps

build/paths/acsent_SL_tt/nands_fanout16/nands_fanout16.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 525.036 | 525.036 | 582.096 | -57.060 | -9.80 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 490.539 | 490.539 | 545.845 | -55.306 | -10.13 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 521.236 | 521.236 | 579.498 | -58.262 | -10.05 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 484.776 | 484.776 | 539.919 | -55.143 | -10.21 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 510.022 | 510.022 | 558.421 | -48.399 | -8.67 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 482.606 | 482.606 | 536.098 | -53.492 | -9.98 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 510.022 | 510.022 | 558.421 | -48.399 | -8.67 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 482.606 | 482.606 | 536.098 | -53.492 | -9.98 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 510.022 | 510.022 | 558.421 | -48.399 | -8.67 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 482.606 | 482.606 | 536.098 | -53.492 | -9.98 |

SDF written and read back with no warning: min and max arrivals at 335 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (107): every one a port.

## acsent_SL_tt inverters_fanout32 from 10 ps

build/paths/acsent_SL_tt/inverters_fanout32/inverters_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 568.774 | 568.774 | 650.012 | -81.238 | -12.50 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 573.713 | 573.713 | 657.557 | -83.844 | -12.75 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 565.046 | 565.046 | 647.580 | -82.534 | -12.74 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 567.734 | 567.734 | 651.123 | -83.389 | -12.81 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 560.707 | 560.707 | 636.182 | -75.475 | -11.86 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 563.167 | 563.167 | 640.388 | -77.221 | -12.06 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 560.707 | 560.707 | 636.182 | -75.475 | -11.86 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 563.167 | 563.167 | 640.388 | -77.221 | -12.06 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 560.707 | 560.707 | 636.182 | -75.475 | -11.86 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 563.167 | 563.167 | 640.388 | -77.221 | -12.06 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at out), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt inverters_fanout32 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout32/inverters_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 602.579 | 602.579 | 678.399 | -75.820 | -11.18 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 609.915 | 609.915 | 689.636 | -79.721 | -11.56 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 598.851 | 598.851 | 675.934 | -77.083 | -11.40 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 603.937 | 603.937 | 683.209 | -79.272 | -11.60 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 594.512 | 594.512 | 664.537 | -70.025 | -10.54 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 599.370 | 599.370 | 672.472 | -73.102 | -10.87 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 594.512 | 594.512 | 664.537 | -70.025 | -10.54 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 599.370 | 599.370 | 672.472 | -73.102 | -10.87 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 594.512 | 594.512 | 664.537 | -70.025 | -10.54 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 599.370 | 599.370 | 672.472 | -73.102 | -10.87 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt inverters_fanout32 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout32/inverters_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 636.422 | 636.422 | 708.809 | -72.387 | -10.21 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 651.091 | 651.091 | 728.309 | -77.218 | -10.60 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 632.694 | 632.694 | 706.347 | -73.653 | -10.43 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 645.112 | 645.112 | 721.861 | -76.749 | -10.63 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 628.355 | 628.355 | 694.954 | -66.599 | -9.58 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 640.545 | 640.545 | 711.125 | -70.580 | -9.93 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 628.355 | 628.355 | 694.954 | -66.599 | -9.58 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 640.545 | 640.545 | 711.125 | -70.580 | -9.93 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 628.355 | 628.355 | 694.954 | -66.599 | -9.58 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 640.545 | 640.545 | 711.125 | -70.580 | -9.93 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.002 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt nands_fanout32 from 10 ps

build/paths/acsent_SL_tt/nands_fanout32/nands_fanout32.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 896.249 | 896.249 | 1038.389 | -142.140 | -13.69 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 810.771 | 810.771 | 931.295 | -120.524 | -12.94 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 892.390 | 892.390 | 1036.014 | -143.624 | -13.86 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 803.338 | 803.338 | 923.535 | -120.197 | -13.01 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 874.865 | 874.865 | 1000.402 | -125.537 | -12.55 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 803.211 | 803.211 | 925.977 | -122.766 | -13.26 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 874.865 | 874.865 | 1000.402 | -125.537 | -12.55 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 803.211 | 803.211 | 925.977 | -122.766 | -13.26 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 874.865 | 874.865 | 1000.402 | -125.537 | -12.55 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 803.211 | 803.211 | 925.977 | -122.766 | -13.26 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt nands_fanout32 from 150 ps

build/paths/acsent_SL_tt/nands_fanout32/nands_fanout32.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 926.979 | 926.979 | 1065.167 | -138.188 | -12.97 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 843.929 | 843.929 | 963.073 | -119.144 | -12.37 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 923.120 | 923.120 | 1062.764 | -139.644 | -13.14 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 836.496 | 836.496 | 955.323 | -118.827 | -12.44 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 905.595 | 905.595 | 1027.169 | -121.574 | -11.84 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 836.369 | 836.369 | 957.745 | -121.376 | -12.67 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 905.595 | 905.595 | 1027.169 | -121.574 | -11.84 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 836.369 | 836.369 | 957.745 | -121.376 | -12.67 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 905.595 | 905.595 | 1027.169 | -121.574 | -11.84 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 836.369 | 836.369 | 957.745 | -121.376 | -12.67 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt nands_fanout32 from 320 ps

build/paths/acsent_SL_tt/nands_fanout32/nands_fanout32.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 964.827 | 964.827 | 1096.685 | -131.858 | -12.02 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 885.782 | 885.782 | 1002.627 | -116.845 | -11.65 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 960.968 | 960.968 | 1094.252 | -133.284 | -12.18 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 878.349 | 878.349 | 994.873 | -116.524 | -11.71 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 943.442 | 943.442 | 1058.648 | -115.206 | -10.88 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 878.222 | 878.222 | 997.313 | -119.091 | -11.94 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 943.442 | 943.442 | 1058.648 | -115.206 | -10.88 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 878.222 | 878.222 | 997.313 | -119.091 | -11.94 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 943.442 | 943.442 | 1058.648 | -115.206 | -10.88 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 878.222 | 878.222 | 997.313 | -119.091 | -11.94 |

SDF written and read back with no warning: min and max arrivals at 671 pins, largest change 0.001 ps (fall min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (219): every one a port.

## acsent_SL_tt nands_fanout40 from 10 ps

build/paths/acsent_SL_tt/nands_fanout40/nands_fanout40.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1118.349 | 1118.349 | 1291.746 | -173.397 | -13.42 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1010.187 | 1010.187 | 1156.692 | -146.505 | -12.67 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1114.518 | 1114.518 | 1289.468 | -174.950 | -13.57 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1002.059 | 1002.059 | 1148.254 | -146.195 | -12.73 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.161 | 1094.161 | 1247.141 | -152.980 | -12.27 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1003.252 | 1003.252 | 1154.446 | -151.194 | -13.10 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.161 | 1094.161 | 1247.141 | -152.980 | -12.27 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1003.252 | 1003.252 | 1154.446 | -151.194 | -13.10 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1094.161 | 1094.161 | 1247.141 | -152.980 | -12.27 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1003.252 | 1003.252 | 1154.446 | -151.194 | -13.10 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.001 ps (rise min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_SL_tt nands_fanout40 from 150 ps

build/paths/acsent_SL_tt/nands_fanout40/nands_fanout40.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1148.370 | 1148.370 | 1318.372 | -170.002 | -12.89 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1042.570 | 1042.570 | 1188.196 | -145.626 | -12.26 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1144.539 | 1144.539 | 1316.125 | -171.586 | -13.04 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1034.441 | 1034.441 | 1179.776 | -145.335 | -12.32 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1124.182 | 1124.182 | 1273.780 | -149.598 | -11.74 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.635 | 1035.635 | 1185.955 | -150.320 | -12.68 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1124.182 | 1124.182 | 1273.780 | -149.598 | -11.74 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.635 | 1035.635 | 1185.955 | -150.320 | -12.68 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1124.182 | 1124.182 | 1273.780 | -149.598 | -11.74 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1035.635 | 1035.635 | 1185.955 | -150.320 | -12.68 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.002 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_SL_tt nands_fanout40 from 320 ps

build/paths/acsent_SL_tt/nands_fanout40/nands_fanout40.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1190.926 | 1190.926 | 1350.685 | -159.759 | -11.83 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 1087.580 | 1087.580 | 1228.074 | -140.494 | -11.44 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1187.095 | 1187.095 | 1348.433 | -161.338 | -11.96 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 1079.452 | 1079.452 | 1219.652 | -140.200 | -11.50 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1166.738 | 1166.738 | 1306.089 | -139.351 | -10.67 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1080.645 | 1080.645 | 1225.833 | -145.188 | -11.84 |
| 4 | in | rise | o7_10 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1166.738 | 1166.738 | 1306.089 | -139.351 | -10.67 |
| 4 | in | fall | o7_10 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1080.645 | 1080.645 | 1225.833 | -145.188 | -11.84 |
| 5 | in | rise | o7_11 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1166.738 | 1166.738 | 1306.089 | -139.351 | -10.67 |
| 5 | in | fall | o7_11 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 1080.645 | 1080.645 | 1225.833 | -145.188 | -11.84 |

SDF written and read back with no warning: min and max arrivals at 839 pins, largest change 0.002 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (275): every one a port.

## acsent_SL_tt inverters_fanout64 from 10 ps

build/paths/acsent_SL_tt/inverters_fanout64/inverters_fanout64.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1105.938 | 1105.938 | 1280.238 | -174.300 | -13.61 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1114.403 | 1114.403 | 1293.918 | -179.515 | -13.87 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1102.065 | 1102.065 | 1278.808 | -176.743 | -13.82 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1106.595 | 1106.595 | 1284.153 | -177.558 | -13.83 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1096.308 | 1096.308 | 1261.774 | -165.466 | -13.11 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1100.624 | 1100.624 | 1269.884 | -169.260 | -13.33 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1096.308 | 1096.308 | 1261.774 | -165.466 | -13.11 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1100.624 | 1100.624 | 1269.884 | -169.260 | -13.33 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1096.308 | 1096.308 | 1261.774 | -165.466 | -13.11 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1100.624 | 1100.624 | 1269.884 | -169.260 | -13.33 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at r7_1/A), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_SL_tt inverters_fanout64 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout64/inverters_fanout64.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1137.479 | 1137.479 | 1308.617 | -171.138 | -13.08 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1147.754 | 1147.754 | 1325.286 | -177.532 | -13.40 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1133.606 | 1133.606 | 1307.154 | -173.548 | -13.28 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1139.947 | 1139.947 | 1315.532 | -175.585 | -13.35 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1127.849 | 1127.849 | 1290.124 | -162.275 | -12.58 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1133.975 | 1133.975 | 1301.259 | -167.284 | -12.86 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1127.849 | 1127.849 | 1290.124 | -162.275 | -12.58 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1133.975 | 1133.975 | 1301.259 | -167.284 | -12.86 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1127.849 | 1127.849 | 1290.124 | -162.275 | -12.58 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1133.975 | 1133.975 | 1301.259 | -167.284 | -12.86 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

## acsent_SL_tt inverters_fanout64 from 320 ps

build/paths/acsent_SL_tt/inverters_fanout64/inverters_fanout64.v, input slew 320 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1179.166 | 1179.166 | 1343.122 | -163.956 | -12.21 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1193.639 | 1193.639 | 1365.208 | -171.569 | -12.57 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1175.293 | 1175.293 | 1341.665 | -166.372 | -12.40 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1185.832 | 1185.832 | 1355.443 | -169.611 | -12.51 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1169.536 | 1169.536 | 1324.630 | -155.094 | -11.71 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1179.860 | 1179.860 | 1341.173 | -161.313 | -12.03 |
| 4 | in | rise | o7_10 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1169.536 | 1169.536 | 1324.630 | -155.094 | -11.71 |
| 4 | in | fall | o7_10 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1179.860 | 1179.860 | 1341.173 | -161.313 | -12.03 |
| 5 | in | rise | o7_11 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1169.536 | 1169.536 | 1324.630 | -155.094 | -11.71 |
| 5 | in | fall | o7_11 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 1179.860 | 1179.860 | 1341.173 | -161.313 | -12.03 |

SDF written and read back with no warning: min and max arrivals at 1343 pins, largest change 0.001 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (443): every one a port.

Largest error 17.73 % (acsent_R_tt inverters_fanout64 from 10 ps path 1, fall launch edge).

429 ngspice runs, 576125 timepoints, wall time 1594 s.

PASS: every path and launch edge within 20 % of ngspice, every startpoint a port, every SDF read back unchanged
