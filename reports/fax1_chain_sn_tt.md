# Timed paths at TT

Made by `python -m acsent.paths /tmp/snlib/acsent_R_tt.lib --build /tmp/snpaths --workers 4 --pending /tmp/pending_sn --designs fax1_chain` at commit 70ac4de.

The 5 worst paths of each design by OpenSTA, both launch edges, timed again with `set_case_analysis` on their side inputs and simulated as the whole netlist in ngspice with a 0.5 ps step cap.

## acsent_R_tt fax1_chain

/tmp/snpaths/paths/acsent_R_tt/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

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

## acsent_R_tt fax1_chain with SPEF

/tmp/snpaths/paths/acsent_R_tt/fax1_chain/fax1_chain.v, input slew 20 ps, 2.88 fF on every output.

| path | launch | edge | output | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] | rise | s[3] rise | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 276.455 | 273.222 | 300.972 | -27.750 | -9.22 |
| 1 | b[0] | fall | s[3] fall | FAx1 B, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 ci=1 | 283.653 | 279.739 | 303.743 | -24.004 | -7.90 |
| 2 | a[0] | rise | s[3] rise | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 274.891 | 273.490 | 300.914 | -27.424 | -9.11 |
| 2 | a[0] | fall | s[3] fall | FAx1 A, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=0 ci=1 | 281.859 | 277.608 | 301.756 | -24.148 | -8.00 |
| 3 | ci | rise | s[3] rise | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 274.646 | 271.904 | 299.726 | -27.822 | -9.28 |
| 3 | ci | fall | s[3] fall | FAx1 CI, FAx1 CI, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=1 b[2]=1 b[1]=1 b[0]=1 | 281.453 | 277.536 | 301.530 | -23.994 | -7.96 |
| 4 | b[0] | rise | s[2] fall | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 222.439 | 218.080 | 223.134 | -5.054 | -2.27 |
| 4 | b[0] | fall | s[2] rise | FAx1 B, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 a[0]=0 b[3]=0 b[2]=1 b[1]=1 ci=1 | 231.759 | 230.369 | 235.975 | -5.606 | -2.38 |
| 5 | a[0] | rise | s[2] fall | FAx1 A, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 ci=1 | 220.875 | 218.348 | 223.076 | -4.728 | -2.12 |
| 5 | a[0] | fall | s[2] rise | FAx1 A, FAx1 CI, FAx1 CI, INVx1 A | a[3]=0 a[2]=0 a[1]=0 b[3]=0 b[2]=1 b[1]=1 b[0]=0 ci=1 | 229.965 | 228.239 | 233.988 | -5.749 | -2.46 |

SDF written and read back with no warning: min and max arrivals at 33 pins, largest change 0.001 ps (fall max at s[3]), bound 0.01 ps.
SPEF read with no warning: /tmp/snpaths/paths/acsent_R_tt/fax1_chain-spef/fax1_chain.spef, 21 nets, 10 um of M2 a fanout at 46.2311 ohm/um and 0.184542 fF/um from $FLOW_HOME/platforms/asap7/setRC.tcl.

Largest error 20.81 % (acsent_R_tt fax1_chain path 3, rise launch edge).

10 ngspice runs, 16320 timepoints, wall time 30 s.

FAIL acsent_R_tt fax1_chain path 1 (b[0] to s[3]), rise launch edge: -20.54 % against ngspice, bound 10 %
FAIL acsent_R_tt fax1_chain path 1 (b[0] to s[3]), fall launch edge: -16.66 % against ngspice, bound 10 %
FAIL acsent_R_tt fax1_chain path 2 (a[0] to s[3]), rise launch edge: -20.26 % against ngspice, bound 10 %
FAIL acsent_R_tt fax1_chain path 2 (a[0] to s[3]), fall launch edge: -16.84 % against ngspice, bound 10 %
FAIL acsent_R_tt fax1_chain path 3 (ci to s[3]), rise launch edge: -20.81 % against ngspice, bound 10 %
FAIL acsent_R_tt fax1_chain path 3 (ci to s[3]), fall launch edge: -16.68 % against ngspice, bound 10 %

Path edges through arcs whose tables hold for equal loads on two outputs miss the bound. With these rows in /tmp/pending_sn, `acsent lib` leaves every such arc out of the Liberty, and the designs are timed again without them.

```
acsent-own:left_out:FAx1_ASAP7_75t_R/A/SN  no timed path through this arc, acsent_R_tt fax1_chain path 3 (ci to s[3]) through CI to SN -20.81 % against ngspice at the rise launch edge (bound 10 %), tables for equal loads on SN and CON
acsent-own:left_out:FAx1_ASAP7_75t_R/B/SN  no timed path through this arc, acsent_R_tt fax1_chain path 3 (ci to s[3]) through CI to SN -20.81 % against ngspice at the rise launch edge (bound 10 %), tables for equal loads on SN and CON
acsent-own:left_out:FAx1_ASAP7_75t_R/CI/SN  acsent_R_tt fax1_chain path 3 (ci to s[3]) through this arc -20.81 % against ngspice at the rise launch edge (bound 10 %), tables for equal loads on SN and CON
```
