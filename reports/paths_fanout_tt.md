# Study of timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 8 --pending signoff/pending --designs inverters_fanout1 nands_fanout1 inverters_fanout8 nands_fanout8 inverters_fanout16 nands_fanout16 --study` at commit 553c2c8.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice under truncation-error control (trtol=0.2) with a 2 ps step cap.

Errors against ngspice are reported and not judged against the 10 % bound, and OpenSTA's warnings are listed instead of failing the run.
The chains with one receiver a net from slow ramps and with eight and sixteen receivers are timed on the released libraries, outside the gate, because no pin capacitance times them within the bound together with the gate's designs (doc/manual.rst, "Timed paths").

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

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
OpenSTA printed 0 warnings.

Largest error 15.80 % (acsent_R_tt nands_fanout16 from 10 ps path 2, rise launch edge).

144 ngspice runs, 107175 timepoints, wall time 189 s.

DONE: every design timed and simulated, errors reported and not judged
