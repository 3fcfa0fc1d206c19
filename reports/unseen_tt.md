# Unseen points and the kit's tables at TT

Made by `python -m acsent.histograms --unseen build/unseen --reference build/signoff/acsent/models/reference.tt.csv --out build/reports` at commit 70ac4de, from the rows that `acsent unseen` wrote under build/unseen and the reference table of `signoff run` (build/signoff/acsent/models/reference.tt.csv).

The unseen histograms give the written tables against direct ngspice runs at random points off the grid (`acsent unseen`, bound 5 % or 2 ps). The kit histograms give every delay and slew that `signoff`'s reference check compared with the kit's shipped tables of the same corner. These are plain-netlist figures: the ASAP7 netlists carry no parasitics beyond the PM_ networks, which are simulated.

## R

Unseen points: 1920 figures, made by `acsent unseen --flavour R --points 6 --seed 20261219 INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R AOI211xp5_ASAP7_75t_R OAI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R FAx1_ASAP7_75t_R BUFx8_ASAP7_75t_R` at commit 70ac4de.

| error | figures |
|---|---|
| 0 to 0.5 % | 1427 |
| 0.5 to 1 % | 339 |
| 1 to 2 % | 151 |
| 2 to 3 % | 3 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: AOI211xp5_ASAP7_75t_R C->Y (A1 * !A2 * !B) cell_fall at 105.071 ps, 1.0095 fF: 35.275 ps against 35.985 ps (-1.97 %, -0.709 ps).

Against the kit: 14344 figures, median |error| 2.45 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1160 |
| 0.5 to 1 % | 1251 |
| 1 to 2 % | 2732 |
| 2 to 3 % | 3244 |
| 3 to 4 % | 1805 |
| 4 to 5 % | 2040 |
| 5 to 10 % | 1604 |
| 10 % and over | 508 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_R (3.05 %), XNOR2xp5_ASAP7_75t_R (2.93 %), INVx1_ASAP7_75t_R (2.78 %).

![R histograms](unseen_R_tt.png)

## L

Unseen points: 1368 figures, made by `acsent unseen --flavour L --points 6 --seed 20261219 INVx1_ASAP7_75t_L NAND2xp5_ASAP7_75t_L AOI211xp5_ASAP7_75t_L OAI22xp5_ASAP7_75t_L XNOR2xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_L BUFx8_ASAP7_75t_L` at commit 70ac4de.

| error | figures |
|---|---|
| 0 to 0.5 % | 1086 |
| 0.5 to 1 % | 214 |
| 1 to 2 % | 59 |
| 2 to 3 % | 9 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: MAJIxp5_ASAP7_75t_L C->Y (!A * B) cell_fall at 240.557 ps, 1.9064 fF: 33.147 ps against 33.968 ps (-2.42 %, -0.821 ps).

Against the kit: 13240 figures, median |error| 1.97 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1707 |
| 0.5 to 1 % | 1533 |
| 1 to 2 % | 3458 |
| 2 to 3 % | 2417 |
| 3 to 4 % | 1813 |
| 4 to 5 % | 867 |
| 5 to 10 % | 720 |
| 10 % and over | 725 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_L (2.46 %), XNOR2xp5_ASAP7_75t_L (2.29 %), INVx1_ASAP7_75t_L (2.21 %).

![L histograms](unseen_L_tt.png)

## SL

Unseen points: 1464 figures, made by `acsent unseen --flavour SL --points 6 --seed 20261219 INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL AOI211xp5_ASAP7_75t_SL OAI22xp5_ASAP7_75t_SL XNOR2xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_SL BUFx8_ASAP7_75t_SL` at commit 70ac4de.

| error | figures |
|---|---|
| 0 to 0.5 % | 1059 |
| 0.5 to 1 % | 249 |
| 1 to 2 % | 147 |
| 2 to 3 % | 7 |
| 3 to 4 % | 1 |
| 4 to 5 % | 0 |
| 5 to 10 % | 1 |
| 10 % and over | 0 |

Worst unseen point, as the largest share of its bound: OAI22xp5_ASAP7_75t_SL A1->Y (!A2 * B1 * B2) cell_fall at 99.003 ps, 6.1723 fF: 39.983 ps against 40.548 ps (-1.39 %, -0.565 ps).

Against the kit: 12400 figures, median |error| 2.08 %.

| error | figures |
|---|---|
| 0 to 0.5 % | 1287 |
| 0.5 to 1 % | 1516 |
| 1 to 2 % | 3212 |
| 2 to 3 % | 2307 |
| 3 to 4 % | 1486 |
| 4 to 5 % | 758 |
| 5 to 10 % | 1104 |
| 10 % and over | 730 |

Cells with the largest median |error| against the kit: NAND2xp5_ASAP7_75t_SL (2.34 %), OAI22xp5_ASAP7_75t_SL (2.17 %), MAJIxp5_ASAP7_75t_SL (2.16 %).

![SL histograms](unseen_SL_tt.png)

Median |error| against the kit over all three flavours: 2.23 % of 39984 figures.
