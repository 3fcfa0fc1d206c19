# Timed paths at TT

Made by `python -m acsent.paths build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --build build --workers 8 --pending signoff/pending` at commit 81b206d-dirty.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice under truncation-error control (trtol=0.2) with a 2 ps step cap.

## acsent_R_tt chain

build/paths/acsent_R_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 70.104 | 69.067 | 68.929 | +0.138 | +0.20 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 72.540 | 72.364 | 70.140 | +2.224 | +3.17 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 65.152 | 64.976 | 63.994 | +0.982 | +1.53 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 63.951 | 62.914 | 63.004 | -0.090 | -0.14 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 53.101 | 53.101 | 53.990 | -0.889 | -1.65 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 57.539 | 56.857 | 57.753 | -0.896 | -1.55 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 53.600 | 53.600 | 54.740 | -1.140 | -2.08 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 57.043 | 56.346 | 57.359 | -1.013 | -1.77 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 53.373 | 52.310 | 52.307 | +0.003 | +0.01 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 55.551 | 55.369 | 54.688 | +0.681 | +1.25 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_R_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_R, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_R/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (!A * B) cell_fall moves by 492.9 ps on 139.1 ps (10.87 ps/fF) as CON moves over its index range, 69.5 ps with CON at 0.72 fF and 562.4 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -20.81 % against ngspice on a scratch library with the equal-load SN tables, and -3.83 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_R_tt inverters_fanout4 from 10 ps

build/paths/acsent_R_tt/inverters_fanout4/inverters_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 128.317 | 128.317 | 139.970 | -11.653 | -8.33 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 130.330 | 130.330 | 142.602 | -12.272 | -8.61 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 123.442 | 123.442 | 135.283 | -11.841 | -8.75 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 125.392 | 125.392 | 137.725 | -12.333 | -8.95 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 120.934 | 120.934 | 130.705 | -9.771 | -7.48 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.890 | 122.890 | 132.569 | -9.679 | -7.30 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 120.934 | 120.934 | 130.705 | -9.771 | -7.48 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.890 | 122.890 | 132.569 | -9.679 | -7.30 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 120.934 | 120.934 | 130.705 | -9.771 | -7.48 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 122.890 | 122.890 | 132.569 | -9.679 | -7.30 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt inverters_fanout4 from 150 ps

build/paths/acsent_R_tt/inverters_fanout4/inverters_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 166.214 | 166.214 | 173.875 | -7.661 | -4.41 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 171.528 | 171.528 | 180.015 | -8.487 | -4.71 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 161.339 | 161.339 | 169.192 | -7.853 | -4.64 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 166.590 | 166.590 | 175.130 | -8.540 | -4.88 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 158.830 | 158.830 | 164.614 | -5.784 | -3.51 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 164.087 | 164.087 | 169.970 | -5.883 | -3.46 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 158.830 | 158.830 | 164.614 | -5.784 | -3.51 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 164.087 | 164.087 | 169.970 | -5.883 | -3.46 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 158.830 | 158.830 | 164.614 | -5.784 | -3.51 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 164.087 | 164.087 | 169.970 | -5.883 | -3.46 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt nands_fanout4 from 10 ps

build/paths/acsent_R_tt/nands_fanout4/nands_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 200.695 | 200.695 | 221.130 | -20.435 | -9.24 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 190.903 | 190.903 | 206.890 | -15.987 | -7.73 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 194.245 | 194.245 | 215.661 | -21.416 | -9.93 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 184.634 | 184.634 | 201.264 | -16.630 | -8.26 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 186.979 | 186.979 | 203.755 | -16.776 | -8.23 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.549 | 179.549 | 192.633 | -13.084 | -6.79 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 186.979 | 186.979 | 203.755 | -16.776 | -8.23 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.549 | 179.549 | 192.633 | -13.084 | -6.79 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 186.979 | 186.979 | 203.755 | -16.776 | -8.23 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.549 | 179.549 | 192.633 | -13.084 | -6.79 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt nands_fanout4 from 150 ps

build/paths/acsent_R_tt/nands_fanout4/nands_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 240.644 | 240.644 | 256.563 | -15.919 | -6.20 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 233.612 | 233.612 | 247.388 | -13.776 | -5.57 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 234.194 | 234.194 | 251.094 | -16.900 | -6.73 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 227.343 | 227.343 | 241.761 | -14.418 | -5.96 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 226.928 | 226.928 | 239.190 | -12.262 | -5.13 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 222.258 | 222.258 | 233.097 | -10.839 | -4.65 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 226.928 | 226.928 | 239.190 | -12.262 | -5.13 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 222.258 | 222.258 | 233.097 | -10.839 | -4.65 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 226.928 | 226.928 | 239.190 | -12.262 | -5.13 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 222.258 | 222.258 | 233.097 | -10.839 | -4.65 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o1_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt mixed_fanout4 from 10 ps

build/paths/acsent_R_tt/mixed_fanout4/mixed_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 206.858 | 206.858 | 212.138 | -5.280 | -2.49 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 226.301 | 226.301 | 239.718 | -13.417 | -5.60 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 201.971 | 201.971 | 207.590 | -5.619 | -2.71 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 221.695 | 221.695 | 235.626 | -13.931 | -5.91 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 179.606 | 179.606 | 179.136 | +0.470 | +0.26 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 198.191 | 198.191 | 205.426 | -7.235 | -3.52 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 179.606 | 179.606 | 179.136 | +0.470 | +0.26 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 198.191 | 198.191 | 205.426 | -7.235 | -3.52 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 179.606 | 179.606 | 179.136 | +0.470 | +0.26 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 198.191 | 198.191 | 205.426 | -7.235 | -3.52 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise max at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt mixed_fanout4 from 150 ps

build/paths/acsent_R_tt/mixed_fanout4/mixed_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 243.301 | 243.301 | 245.583 | -2.282 | -0.93 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 266.485 | 266.485 | 276.432 | -9.947 | -3.60 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 238.414 | 238.414 | 241.035 | -2.621 | -1.09 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 261.880 | 261.880 | 272.339 | -10.459 | -3.84 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 216.049 | 216.049 | 212.581 | +3.468 | +1.63 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 238.376 | 238.376 | 242.131 | -3.755 | -1.55 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 216.049 | 216.049 | 212.581 | +3.468 | +1.63 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 238.376 | 238.376 | 242.131 | -3.755 | -1.55 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 216.049 | 216.049 | 212.581 | +3.468 | +1.63 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 238.376 | 238.376 | 242.131 | -3.755 | -1.55 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o2_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_R_tt adder4

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 124.693 | 118.729 | 118.691 | +0.038 | +0.03 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 122.847 | 118.798 | 115.369 | +3.429 | +2.97 |
| 2 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 123.329 | 116.705 | 116.671 | +0.034 | +0.03 |
| 2 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 121.046 | 119.180 | 115.212 | +3.968 | +3.44 |
| 3 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 122.751 | 116.786 | 116.638 | +0.148 | +0.13 |
| 3 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 120.399 | 117.164 | 113.831 | +3.333 | +2.93 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 121.284 | 120.288 | 120.907 | -0.619 | -0.51 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 122.526 | 120.328 | 117.837 | +2.491 | +2.11 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 119.921 | 118.265 | 118.889 | -0.624 | -0.52 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 120.726 | 120.709 | 117.682 | +3.027 | +2.57 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise min at _18_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_tt adder4 with SPEF

build/mapping/acsent_R_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 277.362 | 275.850 | 263.706 | +12.144 | +4.60 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 284.646 | 282.333 | 267.324 | +15.009 | +5.61 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 276.086 | 274.288 | 261.079 | +13.209 | +5.06 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 282.927 | 280.625 | 264.240 | +16.385 | +6.20 |
| 3 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 275.369 | 272.993 | 261.135 | +11.858 | +4.54 |
| 3 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 282.387 | 282.348 | 266.948 | +15.400 | +5.77 |
| 4 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 275.118 | 273.596 | 261.508 | +12.088 | +4.62 |
| 4 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 281.875 | 280.719 | 265.757 | +14.962 | +5.63 |
| 5 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 274.093 | 271.430 | 258.508 | +12.922 | +5.00 |
| 5 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 280.668 | 280.640 | 263.864 | +16.776 | +6.36 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _22_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_R_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_R_tt control

build/mapping/acsent_R_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 119.720 | 119.720 | 116.418 | +3.302 | +2.84 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 122.591 | 122.591 | 118.269 | +4.322 | +3.65 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 113.884 | 113.884 | 109.632 | +4.252 | +3.88 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 116.731 | 116.731 | 112.216 | +4.515 | +4.02 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 110.128 | 110.128 | 106.578 | +3.550 | +3.33 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 109.462 | 109.462 | 106.842 | +2.620 | +2.45 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 109.635 | 109.635 | 106.141 | +3.494 | +3.29 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 110.258 | 110.258 | 107.890 | +2.368 | +2.20 |
| 5 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 104.165 | 104.165 | 102.915 | +1.250 | +1.21 |
| 5 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 107.256 | 107.256 | 107.049 | +0.207 | +0.19 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.001 ps (fall max at _45_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

## acsent_L_tt chain

build/paths/acsent_L_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 56.523 | 55.642 | 54.643 | +0.999 | +1.83 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 58.436 | 58.065 | 55.615 | +2.450 | +4.41 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 52.383 | 52.012 | 50.566 | +1.446 | +2.86 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 51.804 | 50.924 | 50.409 | +0.515 | +1.02 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 42.184 | 42.184 | 42.451 | -0.267 | -0.63 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 46.843 | 46.484 | 46.624 | -0.140 | -0.30 |
| 4 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 42.648 | 42.648 | 43.178 | -0.530 | -1.23 |
| 4 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 45.975 | 45.615 | 45.798 | -0.183 | -0.40 |
| 5 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 43.066 | 42.066 | 41.717 | +0.349 | +0.84 |
| 5 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 45.385 | 45.006 | 43.976 | +1.030 | +2.34 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (fall max at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_L_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_L, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_L/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (A * !B) cell_fall moves by 355.5 ps on 103.9 ps (7.84 ps/fF) as CON moves over its index range, 54.4 ps with CON at 0.72 fF and 410.0 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -17.11 % against ngspice on a scratch library with the equal-load SN tables, and +2.18 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_L_tt inverters_fanout4 from 10 ps

build/paths/acsent_L_tt/inverters_fanout4/inverters_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 105.547 | 105.547 | 111.290 | -5.743 | -5.16 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 107.011 | 107.011 | 113.199 | -6.188 | -5.47 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 101.629 | 101.629 | 108.081 | -6.452 | -5.97 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 102.873 | 102.873 | 109.596 | -6.723 | -6.13 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 99.304 | 99.304 | 104.291 | -4.987 | -4.78 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 100.591 | 100.591 | 105.451 | -4.860 | -4.61 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 99.304 | 99.304 | 104.291 | -4.987 | -4.78 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 100.591 | 100.591 | 105.451 | -4.860 | -4.61 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 99.304 | 99.304 | 104.291 | -4.987 | -4.78 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 100.591 | 100.591 | 105.451 | -4.860 | -4.61 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt inverters_fanout4 from 150 ps

build/paths/acsent_L_tt/inverters_fanout4/inverters_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.654 | 129.654 | 133.279 | -3.625 | -2.72 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 136.402 | 136.402 | 141.359 | -4.957 | -3.51 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 125.736 | 125.736 | 130.067 | -4.331 | -3.33 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 132.264 | 132.264 | 137.755 | -5.491 | -3.99 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 123.411 | 123.411 | 126.280 | -2.869 | -2.27 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.981 | 129.981 | 133.613 | -3.632 | -2.72 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 123.411 | 123.411 | 126.280 | -2.869 | -2.27 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.981 | 129.981 | 133.613 | -3.632 | -2.72 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 123.411 | 123.411 | 126.280 | -2.869 | -2.27 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 129.981 | 129.981 | 133.613 | -3.632 | -2.72 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt nands_fanout4 from 10 ps

build/paths/acsent_L_tt/nands_fanout4/nands_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 162.538 | 162.538 | 174.843 | -12.305 | -7.04 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 151.455 | 151.455 | 161.334 | -9.879 | -6.12 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 157.928 | 157.928 | 171.246 | -13.318 | -7.78 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 146.531 | 146.531 | 157.185 | -10.654 | -6.78 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 151.420 | 151.420 | 161.528 | -10.108 | -6.26 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 142.653 | 142.653 | 150.914 | -8.261 | -5.47 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 151.420 | 151.420 | 161.528 | -10.108 | -6.26 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 142.653 | 142.653 | 150.914 | -8.261 | -5.47 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 151.420 | 151.420 | 161.528 | -10.108 | -6.26 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 142.653 | 142.653 | 150.914 | -8.261 | -5.47 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt nands_fanout4 from 150 ps

build/paths/acsent_L_tt/nands_fanout4/nands_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 190.166 | 190.166 | 198.933 | -8.767 | -4.41 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 183.326 | 183.326 | 192.477 | -9.151 | -4.75 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 185.556 | 185.556 | 195.344 | -9.788 | -5.01 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 178.403 | 178.403 | 188.331 | -9.928 | -5.27 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.049 | 179.049 | 185.623 | -6.574 | -3.54 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 174.524 | 174.524 | 182.044 | -7.520 | -4.13 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.049 | 179.049 | 185.623 | -6.574 | -3.54 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 174.524 | 174.524 | 182.044 | -7.520 | -4.13 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 179.049 | 179.049 | 185.623 | -6.574 | -3.54 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 174.524 | 174.524 | 182.044 | -7.520 | -4.13 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt mixed_fanout4 from 10 ps

build/paths/acsent_L_tt/mixed_fanout4/mixed_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 164.071 | 164.071 | 166.919 | -2.848 | -1.71 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 180.537 | 180.537 | 188.683 | -8.146 | -4.32 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 160.181 | 160.181 | 163.600 | -3.419 | -2.09 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 176.929 | 176.929 | 185.817 | -8.888 | -4.78 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 142.043 | 142.043 | 141.456 | +0.587 | +0.42 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.146 | 157.146 | 161.532 | -4.386 | -2.72 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 142.043 | 142.043 | 141.456 | +0.587 | +0.42 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.146 | 157.146 | 161.532 | -4.386 | -2.72 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 142.043 | 142.043 | 141.456 | +0.587 | +0.42 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 157.146 | 157.146 | 161.532 | -4.386 | -2.72 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o2_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt mixed_fanout4 from 150 ps

build/paths/acsent_L_tt/mixed_fanout4/mixed_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 187.522 | 187.522 | 188.490 | -0.968 | -0.51 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 210.028 | 210.028 | 216.307 | -6.279 | -2.90 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 183.632 | 183.632 | 185.170 | -1.538 | -0.83 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 206.420 | 206.420 | 213.442 | -7.022 | -3.29 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 165.494 | 165.494 | 163.025 | +2.469 | +1.51 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 186.637 | 186.637 | 189.156 | -2.519 | -1.33 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 165.494 | 165.494 | 163.025 | +2.469 | +1.51 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 186.637 | 186.637 | 189.156 | -2.519 | -1.33 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 165.494 | 165.494 | 163.025 | +2.469 | +1.51 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 186.637 | 186.637 | 189.156 | -2.519 | -1.33 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise max at o4_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_L_tt adder4

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 98.536 | 93.431 | 93.030 | +0.401 | +0.43 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 95.472 | 92.386 | 89.857 | +2.529 | +2.81 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 96.977 | 91.871 | 91.370 | +0.501 | +0.55 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 93.559 | 91.593 | 89.078 | +2.515 | +2.82 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 96.801 | 91.177 | 90.804 | +0.373 | +0.41 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 93.699 | 92.574 | 89.870 | +2.704 | +3.01 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 95.453 | 94.643 | 94.699 | -0.056 | -0.06 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 95.534 | 93.572 | 91.846 | +1.726 | +1.88 |
| 5 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 93.718 | 92.390 | 92.476 | -0.086 | -0.09 |
| 5 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 93.760 | 93.760 | 91.867 | +1.893 | +2.06 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall max at _18_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_L_tt adder4 with SPEF

build/mapping/acsent_L_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 215.441 | 214.534 | 203.895 | +10.639 | +5.22 |
| 1 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 218.095 | 215.748 | 204.315 | +11.433 | +5.60 |
| 2 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 215.432 | 213.383 | 201.966 | +11.417 | +5.65 |
| 2 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 216.922 | 214.584 | 201.889 | +12.695 | +6.29 |
| 3 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.595 | 212.677 | 202.024 | +10.653 | +5.27 |
| 3 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 215.872 | 215.107 | 203.472 | +11.635 | +5.72 |
| 4 | cin | rise | cout rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 212.861 | 211.303 | 201.202 | +10.101 | +5.02 |
| 4 | cin | fall | cout fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 215.688 | 215.649 | 204.177 | +11.472 | +5.62 |
| 5 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 213.586 | 211.526 | 200.095 | +11.431 | +5.71 |
| 5 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 214.699 | 213.943 | 201.046 | +12.897 | +6.42 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (rise max at _16_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_L_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_L_tt control

build/mapping/acsent_L_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 96.530 | 96.530 | 91.530 | +5.000 | +5.46 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 98.200 | 98.200 | 92.709 | +5.491 | +5.92 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 91.165 | 91.165 | 85.425 | +5.740 | +6.72 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 93.422 | 93.422 | 87.667 | +5.755 | +6.56 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 88.257 | 88.257 | 83.276 | +4.981 | +5.98 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 88.806 | 88.806 | 84.174 | +4.632 | +5.50 |
| 4 | count[0] | rise | next[2] fall | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 87.276 | 87.276 | 82.305 | +4.971 | +6.04 |
| 4 | count[0] | fall | next[2] rise | NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 enable=1 up=1 clear=0 | 89.549 | 89.549 | 85.119 | +4.430 | +5.20 |
| 5 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 84.602 | 84.602 | 81.083 | +3.519 | +4.34 |
| 5 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 86.988 | 86.988 | 84.391 | +2.597 | +3.08 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _62_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

## acsent_SL_tt chain

build/paths/acsent_SL_tt/chain/chain.v, input slew 20 ps, 20 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | out fall | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 48.208 | 47.420 | 45.973 | +1.447 | +3.15 |
| 1 | in | fall | out rise | INVx1 A, NAND2xp5 A, OAI22xp5 A1, BUFx8 A | b=1 a2=0 b1=0 b2=1 | 49.506 | 48.969 | 46.785 | +2.184 | +4.67 |
| 2 | b | rise | out rise | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 44.360 | 43.823 | 42.303 | +1.520 | +3.59 |
| 2 | b | fall | out fall | NAND2xp5 B, OAI22xp5 A1, BUFx8 A | in=0 a2=0 b1=0 b2=1 | 44.417 | 43.629 | 42.758 | +0.871 | +2.04 |
| 3 | b2 | rise | out fall | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 35.496 | 35.496 | 35.430 | +0.066 | +0.19 |
| 3 | b2 | fall | out rise | OAI22xp5 B2, BUFx8 A | in=0 b=0 a2=0 b1=0 | 40.206 | 40.046 | 39.826 | +0.220 | +0.55 |
| 4 | a2 | rise | out fall | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 36.705 | 35.772 | 35.239 | +0.533 | +1.51 |
| 4 | a2 | fall | out rise | OAI22xp5 A2, BUFx8 A | in=0 b=1 b1=0 b2=1 | 39.088 | 38.480 | 37.449 | +1.031 | +2.75 |
| 5 | b1 | rise | out fall | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 35.937 | 35.937 | 36.116 | -0.179 | -0.49 |
| 5 | b1 | fall | out rise | OAI22xp5 B1, BUFx8 A | in=0 b=0 a2=0 b2=0 | 39.001 | 38.831 | 38.681 | +0.150 | +0.39 |

SDF written and read back with no warning: min and max arrivals at 13 pins, largest change 0.001 ps (rise max at out), bound 0.01 ps.
Startpoints scanned at every endpoint (1): every one a port.

## acsent_SL_tt fax1_chain

Not timed with or without SPEF, because the library holds no FAx1_ASAP7_75t_SL, which signoff/pending lists (acsent:liberty:FAx1_ASAP7_75t_SL/tt/present: left out whole, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries it (doc/design_review.rst, DR16): CI to SN (A * !B) cell_fall moves by 286.9 ps on 85.0 ps (6.32 ps/fF) as CON moves over its index range, 45.9 ps with CON at 0.72 fF and 332.7 ps at 46.08 fF, past 5 % or 2 ps (acsent lib at 9b11b32, per-cell JSON liberty.other_outputs); the carry chain without SPEF times -14.78 % against ngspice on a scratch library with the equal-load SN tables, and +4.04 % in the kit's form, which draws Warning 1212 (reports/fax1_chain_sn_tt.md at 9b11b32)).


## acsent_SL_tt inverters_fanout4 from 10 ps

build/paths/acsent_SL_tt/inverters_fanout4/inverters_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 91.364 | 91.364 | 94.554 | -3.190 | -3.37 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 92.522 | 92.522 | 96.008 | -3.486 | -3.63 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 88.287 | 88.287 | 92.180 | -3.893 | -4.22 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 88.984 | 88.984 | 93.105 | -4.121 | -4.43 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.121 | 86.121 | 88.944 | -2.823 | -3.17 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.819 | 86.819 | 89.622 | -2.803 | -3.13 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.121 | 86.121 | 88.944 | -2.823 | -3.17 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.819 | 86.819 | 89.622 | -2.803 | -3.13 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.121 | 86.121 | 88.944 | -2.823 | -3.17 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 86.819 | 86.819 | 89.622 | -2.803 | -3.13 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (fall min at o8_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt inverters_fanout4 from 150 ps

build/paths/acsent_SL_tt/inverters_fanout4/inverters_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 108.533 | 108.533 | 110.046 | -1.513 | -1.37 |
| 1 | in | fall | o8_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 116.934 | 116.934 | 119.572 | -2.638 | -2.21 |
| 2 | in | rise | out rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 105.456 | 105.456 | 107.668 | -2.212 | -2.05 |
| 2 | in | fall | out fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 113.397 | 113.397 | 116.668 | -3.271 | -2.80 |
| 3 | in | rise | o7_1 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 103.290 | 103.290 | 104.432 | -1.142 | -1.09 |
| 3 | in | fall | o7_1 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.231 | 111.231 | 113.192 | -1.961 | -1.73 |
| 4 | in | rise | o7_2 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 103.290 | 103.290 | 104.432 | -1.142 | -1.09 |
| 4 | in | fall | o7_2 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.231 | 111.231 | 113.192 | -1.961 | -1.73 |
| 5 | in | rise | o7_3 rise | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 103.290 | 103.290 | 104.432 | -1.142 | -1.09 |
| 5 | in | fall | o7_3 fall | INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A, INVx1 A | none | 111.231 | 111.231 | 113.192 | -1.961 | -1.73 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (fall min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt nands_fanout4 from 10 ps

build/paths/acsent_SL_tt/nands_fanout4/nands_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 139.073 | 139.073 | 148.179 | -9.106 | -6.15 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 127.408 | 127.408 | 134.827 | -7.419 | -5.50 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 135.673 | 135.673 | 145.644 | -9.971 | -6.85 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 123.281 | 123.281 | 131.386 | -8.105 | -6.17 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 129.737 | 129.737 | 137.259 | -7.522 | -5.48 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 120.194 | 120.194 | 126.707 | -6.513 | -5.14 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 129.737 | 129.737 | 137.259 | -7.522 | -5.48 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 120.194 | 120.194 | 126.707 | -6.513 | -5.14 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 129.737 | 129.737 | 137.259 | -7.522 | -5.48 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 120.194 | 120.194 | 126.707 | -6.513 | -5.14 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (fall min at o6_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt nands_fanout4 from 150 ps

build/paths/acsent_SL_tt/nands_fanout4/nands_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 159.462 | 159.462 | 165.743 | -6.281 | -3.79 |
| 1 | in | fall | o8_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, INVx1 A | none | 152.874 | 152.874 | 160.374 | -7.500 | -4.68 |
| 2 | in | rise | out rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 156.062 | 156.062 | 163.208 | -7.146 | -4.38 |
| 2 | in | fall | out fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A | none | 148.747 | 148.747 | 156.937 | -8.190 | -5.22 |
| 3 | in | rise | o7_1 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 150.126 | 150.126 | 154.823 | -4.697 | -3.03 |
| 3 | in | fall | o7_1 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 145.660 | 145.660 | 152.246 | -6.586 | -4.33 |
| 4 | in | rise | o7_2 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 150.126 | 150.126 | 154.823 | -4.697 | -3.03 |
| 4 | in | fall | o7_2 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 145.660 | 145.660 | 152.246 | -6.586 | -4.33 |
| 5 | in | rise | o7_3 rise | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 150.126 | 150.126 | 154.823 | -4.697 | -3.03 |
| 5 | in | fall | o7_3 fall | NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, INVx1 A | none | 145.660 | 145.660 | 152.246 | -6.586 | -4.33 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o5_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt mixed_fanout4 from 10 ps

build/paths/acsent_SL_tt/mixed_fanout4/mixed_fanout4.v, input slew 10 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 139.661 | 139.661 | 141.279 | -1.618 | -1.15 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 154.436 | 154.436 | 160.115 | -5.679 | -3.55 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 136.193 | 136.193 | 138.590 | -2.397 | -1.73 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 151.495 | 151.495 | 157.889 | -6.394 | -4.05 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 120.646 | 120.646 | 120.232 | +0.414 | +0.34 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 133.905 | 133.905 | 137.129 | -3.224 | -2.35 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 120.646 | 120.646 | 120.232 | +0.414 | +0.34 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 133.905 | 133.905 | 137.129 | -3.224 | -2.35 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 120.646 | 120.646 | 120.232 | +0.414 | +0.34 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 133.905 | 133.905 | 137.129 | -3.224 | -2.35 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.002 ps (rise min at o7_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt mixed_fanout4 from 150 ps

build/paths/acsent_SL_tt/mixed_fanout4/mixed_fanout4.v, input slew 150 ps, 0 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | in | rise | o8_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 156.504 | 156.504 | 156.346 | +0.158 | +0.10 |
| 1 | in | fall | o8_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A, INVx1 A | none | 179.471 | 179.471 | 183.274 | -3.803 | -2.08 |
| 2 | in | rise | out fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 153.036 | 153.036 | 153.658 | -0.622 | -0.40 |
| 2 | in | fall | out rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, BUFx8 A | none | 176.530 | 176.530 | 181.047 | -4.517 | -2.49 |
| 3 | in | rise | o7_1 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 137.489 | 137.489 | 135.297 | +2.192 | +1.62 |
| 3 | in | fall | o7_1 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 158.941 | 158.941 | 160.275 | -1.334 | -0.83 |
| 4 | in | rise | o7_2 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 137.489 | 137.489 | 135.297 | +2.192 | +1.62 |
| 4 | in | fall | o7_2 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 158.941 | 158.941 | 160.275 | -1.334 | -0.83 |
| 5 | in | rise | o7_3 rise | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 137.489 | 137.489 | 135.297 | +2.192 | +1.62 |
| 5 | in | fall | o7_3 fall | INVx1 A, NAND2xp5 B, XNOR2xp5 A, BUFx8 A, INVx1 A, NAND2xp5 A, XNOR2xp5 B, INVx1 A | none | 158.941 | 158.941 | 160.275 | -1.334 | -0.83 |

SDF written and read back with no warning: min and max arrivals at 83 pins, largest change 0.001 ps (rise min at o3_1), bound 0.01 ps.
Startpoints scanned at every endpoint (23): every one a port.

## acsent_SL_tt adder4

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 82.983 | 77.983 | 77.327 | +0.656 | +0.85 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 78.742 | 75.976 | 74.400 | +1.576 | +2.12 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 81.629 | 76.629 | 75.889 | +0.740 | +0.97 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 77.160 | 75.841 | 74.287 | +1.554 | +2.09 |
| 3 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 80.803 | 75.454 | 74.837 | +0.617 | +0.82 |
| 3 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 76.763 | 75.938 | 74.345 | +1.593 | +2.14 |
| 4 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 79.453 | 78.928 | 78.607 | +0.321 | +0.41 |
| 4 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 78.843 | 76.886 | 76.117 | +0.769 | +1.01 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 78.099 | 77.574 | 77.166 | +0.408 | +0.53 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 77.260 | 76.751 | 75.999 | +0.752 | +0.99 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.001 ps (fall min at _18_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_SL_tt adder4 with SPEF

build/mapping/acsent_SL_tt/adder4/adder4.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | sum[3] rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 181.444 | 177.883 | 167.985 | +9.898 | +5.89 |
| 1 | b[0] | fall | sum[3] fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 cin=1 | 178.542 | 175.967 | 166.338 | +9.629 | +5.79 |
| 2 | a[0] | rise | sum[3] rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 179.819 | 176.248 | 166.295 | +9.953 | +5.99 |
| 2 | a[0] | fall | sum[3] fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 cin=1 | 176.641 | 176.146 | 166.084 | +10.062 | +6.06 |
| 3 | b[0] | rise | cout rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 179.309 | 178.724 | 169.492 | +9.232 | +5.45 |
| 3 | b[0] | fall | cout fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 cin=1 | 179.390 | 176.807 | 168.428 | +8.379 | +4.97 |
| 4 | cin | rise | sum[3] rise | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 178.281 | 174.260 | 165.138 | +9.122 | +5.52 |
| 4 | cin | fall | sum[3] fall | MAJIxp5 C, MAJIxp5 C, MAJIxp5 C, XNOR2xp5 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=1 | 175.785 | 175.747 | 166.198 | +9.549 | +5.75 |
| 5 | a[0] | rise | cout rise | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 177.684 | 177.089 | 167.799 | +9.290 | +5.54 |
| 5 | a[0] | fall | cout fall | MAJIxp5 A, MAJIxp5 C, MAJIxp5 C, MAJIxp5 C | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 cin=1 | 177.490 | 176.986 | 168.170 | +8.816 | +5.24 |

SDF written and read back with no warning: min and max arrivals at 53 pins, largest change 0.002 ps (fall max at _20_/Y), bound 0.01 ps.
SPEF read with no warning: build/paths/acsent_SL_tt/adder4-spef/adder4.spef, 25 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.
Startpoints scanned at every endpoint (5): every one a port.

## acsent_SL_tt control

build/mapping/acsent_SL_tt/control/control.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | count[0] | rise | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 82.351 | 82.351 | 76.954 | +5.397 | +7.01 |
| 1 | count[0] | fall | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 enable=1 up=0 clear=0 | 83.291 | 83.291 | 77.717 | +5.574 | +7.17 |
| 2 | up | rise | next[2] rise | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 77.399 | 77.399 | 71.447 | +5.952 | +8.33 |
| 2 | up | fall | next[2] fall | INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A1, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=0 count[0]=0 enable=1 clear=0 | 79.518 | 79.518 | 73.467 | +6.051 | +8.24 |
| 3 | up | rise | next[2] fall | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 75.085 | 75.085 | 69.883 | +5.202 | +7.44 |
| 3 | up | fall | next[2] rise | NAND2xp5 B, INVx1 A, NAND2xp5 B, AOI211xp5 A2, INVx1 A, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=1 count[1]=1 count[0]=1 enable=1 clear=0 | 76.217 | 76.217 | 71.047 | +5.170 | +7.28 |
| 4 | count[0] | rise | next[1] fall | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 72.269 | 72.269 | 68.079 | +4.190 | +6.15 |
| 4 | count[0] | fall | next[1] rise | INVx1 A, NAND2xp5 A, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 B, INVx1 A, NAND2xp5 B, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 74.486 | 74.486 | 70.909 | +3.577 | +5.04 |
| 5 | count[0] | rise | next[2] fall | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 73.966 | 73.966 | 68.728 | +5.238 | +7.62 |
| 5 | count[0] | fall | next[2] rise | INVx1 A, NAND2xp5 A, INVx1 A, NAND2xp5 B, NAND2xp5 A, NAND2xp5 B, NAND2xp5 B, NAND2xp5 A, INVx1 A | count[2]=0 count[1]=0 enable=1 up=0 clear=0 | 75.265 | 75.265 | 70.479 | +4.786 | +6.79 |

SDF written and read back with no warning: min and max arrivals at 100 pins, largest change 0.002 ps (rise max at _62_/Y), bound 0.01 ps.
Startpoints scanned at every endpoint (4): every one a port.

Largest error 9.93 % (acsent_R_tt nands_fanout4 from 10 ps path 2, rise launch edge).

150 ngspice runs, 74607 timepoints, wall time 39 s.

PASS: every path and launch edge within 10 % of ngspice, every startpoint a port, every SDF read back unchanged, with acsent_R_tt fax1_chain, acsent_L_tt fax1_chain, acsent_SL_tt fax1_chain not timed as signoff/pending lists
