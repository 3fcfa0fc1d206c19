# Unseen points, R flavour at TT

Made by `acsent unseen --flavour R --points 6 --seed 20261219 INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit a734d9d, on build/lib/acsent_R_tt.lib.

unseen points: 480 figures at 48 points of 8 arcs, R flavour, seed 20261219

| error | figures |
|---|---|
| 0 to 0.5 % | 339 |
| 0.5 to 1 % | 83 |
| 1 to 2 % | 55 |
| 2 to 3 % | 3 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

worst: OAI22xp5_ASAP7_75t_R B2->Y (A1 * A2 * !B1) cell_fall at 107.418 ps, 3.3507 fF: 45.449 ps against 46.178 ps (-1.58 %, -0.729 ps)
PASS: every unseen point is within 5 % or 2 ps
