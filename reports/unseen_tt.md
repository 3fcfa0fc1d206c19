# Unseen points and the kit's tables at TT

Made by `python -m acsent.histograms --unseen build/unseen --reference build/signoff/acsent/models/reference.tt.csv --out build/reports` at commit 04bf2c9, from the rows that `acsent unseen` wrote under build/unseen and the reference table of `signoff run` (build/signoff/acsent/models/reference.tt.csv).

The unseen histograms give the written tables against direct ngspice runs at random points off the grid (`acsent unseen`, bound 5 % or 2 ps). The kit histograms give every delay and slew that `signoff`'s reference check compared with the kit's shipped tables of the same corner. These are plain-netlist figures: the ASAP7 netlists carry no parasitics beyond the PM_ networks, which are simulated.

## R

Unseen points: 1560 figures, made by `acsent unseen --flavour R --points 6 --seed 20261219 INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit e48b9fc.

| error | figures |
|---|---|
| 0 to 0.5 % | 1113 |
| 0.5 to 1 % | 305 |
| 1 to 2 % | 139 |
| 2 to 3 % | 3 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: AOI211xp5_ASAP7_75t_R C->Y (A1 * !A2 * !B) cell_fall at 105.071 ps, 1.0095 fF: 35.328 ps against 36.046 ps (-1.99 %, -0.718 ps).

Against the kit: 12256 figures, median |error| 2.41 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1038 |
| 0.5 to 1 % | 1079 |
| 1 to 2 % | 2390 |
| 2 to 3 % | 2738 |
| 3 to 4 % | 1543 |
| 4 to 5 % | 1707 |
| 5 to 10 % | 1272 |
| 10 % and over | 489 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_R (3.03 %), INVx1_ASAP7_75t_R (2.82 %), XNOR2xp5_ASAP7_75t_R (2.82 %).

![R histograms](unseen_R_tt.png)

## L

Unseen points: 1368 figures, made by `acsent unseen --flavour L --points 6 --seed 20261219 INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit e48b9fc.

| error | figures |
|---|---|
| 0 to 0.5 % | 1111 |
| 0.5 to 1 % | 188 |
| 1 to 2 % | 60 |
| 2 to 3 % | 9 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: MAJIxp5_ASAP7_75t_L C->Y (!A * B) cell_fall at 240.557 ps, 1.9064 fF: 33.206 ps against 34.033 ps (-2.43 %, -0.827 ps).

Against the kit: 13304 figures, median |error| 1.93 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1752 |
| 0.5 to 1 % | 1562 |
| 1 to 2 % | 3501 |
| 2 to 3 % | 2380 |
| 3 to 4 % | 1878 |
| 4 to 5 % | 744 |
| 5 to 10 % | 745 |
| 10 % and over | 742 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_L (2.47 %), XNOR2xp5_ASAP7_75t_L (2.19 %), INVx1_ASAP7_75t_L (2.10 %).

![L histograms](unseen_L_tt.png)

## SL

Unseen points: 1368 figures, made by `acsent unseen --flavour SL --points 6 --seed 20261219 INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit e48b9fc.

| error | figures |
|---|---|
| 0 to 0.5 % | 980 |
| 0.5 to 1 % | 238 |
| 1 to 2 % | 141 |
| 2 to 3 % | 7 |
| 3 to 4 % | 1 |
| 4 to 5 % | 0 |
| 5 to 10 % | 1 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: OAI22xp5_ASAP7_75t_SL A1->Y (!A2 * B1 * B2) cell_fall at 122.451 ps, 3.5816 fF: 30.478 ps against 31.038 ps (-1.80 %, -0.559 ps).

Against the kit: 12604 figures, median |error| 2.07 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1330 |
| 0.5 to 1 % | 1533 |
| 1 to 2 % | 3298 |
| 2 to 3 % | 2354 |
| 3 to 4 % | 1396 |
| 4 to 5 % | 736 |
| 5 to 10 % | 1183 |
| 10 % and over | 774 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_SL (2.31 %), MAJIxp5_ASAP7_75t_SL (2.16 %), OAI22xp5_ASAP7_75t_SL (2.15 %).

![SL histograms](unseen_SL_tt.png)

Median |error| against the kit over all three flavours: 2.17 % of 38164 figures.
