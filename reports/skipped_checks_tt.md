Made by `acsent unseen --flavour R --skipped INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit bfe503b, on /tmp/review/build/lib/acsent_R_tt.lib.

skipped check points: 26480 figures at 2608 points of 17 arcs, R flavour

| error | figures |
|---|---|
| 0 to 0.5 % | 22832 |
| 0.5 to 1 % | 3214 |
| 1 to 2 % | 421 |
| 2 to 3 % | 12 |
| 3 to 4 % | 1 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

worst: MAJIxp5_ASAP7_75t_R B->Y (!A * C) rise_transition at 60.0 ps, 0.36 fF: 23.011 ps against 23.876 ps (-3.63 %, -0.866 ps)

the line over each slew row's load range (per-cell JSON under /tmp/review/build/release/json), d0 and zeta linear in slew between the two rows: 8006 figures at the points inside both rows' ranges

| error | figures |
|---|---|
| 0 to 0.5 % | 4438 |
| 0.5 to 1 % | 1759 |
| 1 to 2 % | 1278 |
| 2 to 3 % | 360 |
| 3 to 4 % | 113 |
| 4 to 5 % | 36 |
| 5 to 10 % | 22 |
| 10 % and over | 0 |

worst of the line: BUFx8_ASAP7_75t_R A->Y always cell_fall at 15.0 ps, 5.76 fF: 30.978 ps against 29.046 ps (+6.65 %, +1.932 ps)
PASS: every point of the tables and the line is within 5 % or 2 ps
